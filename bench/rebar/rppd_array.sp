unit rppd arrays, each string against n times its unit

* 0.25 V across every unit, as across each unit of RSET in the sink, so a
* string of n units gets n times the unit's voltage and the ratio of the
* resistances is the ratio of the currents
vref_s refa_s 0 0.25
vout_s outa_s 0 1
vref_m refa_m 0 0.25
vout_m outa_m 0 2
vref_l refa_l 0 0.25
vout_l outa_l 0 4
xs refa_s 0 outa_s 0 0 rppd_array_s
xm refa_m 0 outa_m 0 0 rppd_array_m
xl refa_l 0 outa_l 0 0 rppd_array_l

.control
set num_threads=1
op
let error_s = 100 * abs(i(vref_s) / i(vout_s) - 1)
let error_m = 100 * abs(i(vref_m) / i(vout_m) - 1)
let error_l = 100 * abs(i(vref_l) / i(vout_l) - 1)
let unit_kohm = -0.25e-3 / i(vref_s)
echo "unit_kohm = $&unit_kohm"
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l"
echo "runs = 1"
.endc
.end
