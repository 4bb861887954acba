interdigitated mirrors, output against n times reference, in triode

* library working point: gates at 1.6 V, every drain at 0.2 V
vg g 0 1.6
vref_s dref_s 0 0.2
vout_s dout_s 0 0.2
vref_m dref_m 0 0.2
vout_m dout_m 0 0.2
vref_l dref_l 0 0.2
vout_l dout_l 0 0.2
xs dref_s dout_s g 0 mirror_ic_s
xm dref_m dout_m g 0 mirror_ic_m
xl dref_l dout_l g 0 mirror_ic_l

.control
set num_threads=1
op
let error_s = 100 * abs(i(vout_s) / (4 * i(vref_s)) - 1)
let error_m = 100 * abs(i(vout_m) / (8 * i(vref_m)) - 1)
let error_l = 100 * abs(i(vout_l) / (16 * i(vref_l)) - 1)
let iref_s = -1e6 * i(vref_s)
echo "iref_ua = $&iref_s"
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l"
echo "runs = 1"
.endc
.end
