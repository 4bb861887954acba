sink4 ratio cross-check: VREF swept with every output at 1 V

.option klu reltol=1e-4

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 1.2
vout1 out1 0 1
vout2 out2 0 1
vout3 out3 0 1
vout4 out4 0 1
xdut vdd 0 vref en out1 out2 out3 out4 sink4

.include state.inc

.control
set num_threads=1
dc vref 1.0 1.468 0.012
set rails_step = "VREF sweep"
.include $ROOT/bench/sink4/rails.inc

set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vout1) i(vout2) i(vout3) i(vout4) i(vref)
let sweep_points = length(v(vref))
echo "sweep_points = $&sweep_points"
.endc
.end
