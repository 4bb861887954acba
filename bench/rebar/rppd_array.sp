unit rppd arrays, each string against n times its unit

* Every unit of a cell sees the same voltage, so a string of n units gets
* n times the unit's voltage and the ratio of the resistances is the ratio
* of the currents. The 2 kohm units get 0.25 V each.
vref_s refa_s 0 0.25
vout_s outa_s 0 1
vref_m refa_m 0 0.25
vout_m outa_m 0 2
vref_l refa_l 0 0.25
vout_l outa_l 0 4
xs refa_s 0 outa_s 0 0 rppd_array_s
xm refa_m 0 outa_m 0 0 rppd_array_m
xl refa_l 0 outa_l 0 0 rppd_array_l

* the 126 um units at the voltage each sees in the sink: 0.05 V a unit in
* the divider, 1 V across RSET and about 0.25 V across the bias resistor
vref_ls refa_ls 0 0.25
vbias_ls biasa_ls 0 0.75
vtop_lm topa_lm 0 0.5
vlow_lm lowa_lm 0 0.1
vtop_ll topa_ll 0 1
vlow_ll lowa_ll 0 0.2
vref_lp refa_lp 0 1
vset_lp seta_lp 0 1
xls refa_ls 0 biasa_ls 0 0 rppd_long_s
xlm topa_lm 0 lowa_lm 0 0 rppd_long_m
xll topa_ll 0 lowa_ll 0 0 rppd_long_l
xlp refa_lp 0 seta_lp 0 0 rppd_long_p

.control
set num_threads=1
op
let error_s = 100 * abs(i(vref_s) / i(vout_s) - 1)
let error_m = 100 * abs(i(vref_m) / i(vout_m) - 1)
let error_l = 100 * abs(i(vref_l) / i(vout_l) - 1)
let error_ls = 100 * abs(i(vref_ls) / i(vbias_ls) - 1)
let error_lm = 100 * abs(i(vlow_lm) / i(vtop_lm) - 1)
let error_ll = 100 * abs(i(vlow_ll) / i(vtop_ll) - 1)
let error_lp = 100 * abs(8 * i(vref_lp) / i(vset_lp) - 1)
let unit_kohm = -0.25e-3 / i(vref_s)
let long_unit_kohm = -0.25e-3 / i(vref_ls)
echo "unit_kohm = $&unit_kohm"
echo "long_unit_kohm = $&long_unit_kohm"
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l"
echo "error_pct = $&error_ls"
echo "error_pct = $&error_lm"
echo "error_pct = $&error_ll"
echo "error_pct = $&error_lp"
echo "runs = 1"
.endc
.end
