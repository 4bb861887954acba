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

.control
set num_threads=1
op
let error_s = 100 * abs(i(va_s) / i(vb_s) - 1)
let error_m = 100 * abs(i(va_m) / i(vb_m) - 1)
let error_l = 100 * abs(i(va_l) / i(vb_l) - 1)
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l"
echo "runs = 1"
.endc
.end
