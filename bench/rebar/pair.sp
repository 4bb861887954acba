matched pairs, IA against IB at equal gate and drain voltages, in triode

* library working point: gates at 1.6 V, every drain at 0.2 V
vg g 0 1.6
va_s da_s 0 0.2
vb_s db_s 0 0.2
va_m da_m 0 0.2
vb_m db_m 0 0.2
va_l da_l 0 0.2
vb_l db_l 0 0.2
xs da_s db_s g g 0 pair_s
xm da_m db_m g g 0 pair_m
xl da_l db_l g g 0 pair_l
va_ls da_ls 0 0.2
vb_ls db_ls 0 0.2
va_lm da_lm 0 0.2
vb_lm db_lm 0 0.2
va_ll da_ll 0 0.2
vb_ll db_ll 0 0.2
xls da_ls db_ls g g 0 pair_long_s
xlm da_lm db_lm g g 0 pair_long_m
xll da_ll db_ll g g 0 pair_long_l

* PMOS pairs at the same point turned over: source and well at 3.3 V, gates
* 1.6 V below it, every drain 0.2 V below it
vs s 0 3.3
vgp gp 0 1.7
va_ps da_ps 0 3.1
vb_ps db_ps 0 3.1
va_pm da_pm 0 3.1
vb_pm db_pm 0 3.1
va_pl da_pl 0 3.1
vb_pl db_pl 0 3.1
xps da_ps db_ps gp gp s s pair_p_s
xpm da_pm db_pm gp gp s s pair_p_m
xpl da_pl db_pl gp gp s s pair_p_l

.control
set num_threads=1
op
let error_s = 100 * abs(i(va_s) / i(vb_s) - 1)
let error_m = 100 * abs(i(va_m) / i(vb_m) - 1)
let error_l = 100 * abs(i(va_l) / i(vb_l) - 1)
let error_ls = 100 * abs(i(va_ls) / i(vb_ls) - 1)
let error_lm = 100 * abs(i(va_lm) / i(vb_lm) - 1)
let error_ll = 100 * abs(i(va_ll) / i(vb_ll) - 1)
let error_ps = 100 * abs(i(va_ps) / i(vb_ps) - 1)
let error_pm = 100 * abs(i(va_pm) / i(vb_pm) - 1)
let error_pl = 100 * abs(i(va_pl) / i(vb_pl) - 1)
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l"
echo "error_pct = $&error_ls"
echo "error_pct = $&error_lm"
echo "error_pct = $&error_ll"
echo "error_pct = $&error_ps"
echo "error_pct = $&error_pm"
echo "error_pct = $&error_pl"
echo "runs = 1"
.endc
.end
