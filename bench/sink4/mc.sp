sink4 mc: one mismatch sample at the trimmed operating point, outputs at 1 V, then the ratio at 3.3 V and 0.35 V

* KLU runs the extracted sink about four times faster.
.option klu reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vload load 0 1
vo1 o1 load 0
vo2 o2 load 0
vo3 o3 load 0
vo4 o4 load 0
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.include $ROOT/bench/sink4/state.inc
.include $ROOT/bench/sink4/trim.inc
.include $ROOT/bench/sink4/ratio.inc

.control
* 2 (Ia - Ib) / (Ia + Ib) of neighbouring channels
let mismatch_12 = 200 * (i(vo1) - i(vo2)) / (i(vo1) + i(vo2))
let mismatch_23 = 200 * (i(vo2) - i(vo3)) / (i(vo2) + i(vo3))
let mismatch_34 = 200 * (i(vo3) - i(vo4)) / (i(vo3) + i(vo4))
let mismatch_41 = 200 * (i(vo4) - i(vo1)) / (i(vo4) + i(vo1))
echo "mismatch_12_pct = $&mismatch_12"
echo "mismatch_23_pct = $&mismatch_23"
echo "mismatch_34_pct = $&mismatch_34"
echo "mismatch_41_pct = $&mismatch_41"

* ratio at the ends of the output range, VREF as trimmed
* Both sweeps start at the trim's own 1.0 V and step away from it, as the
* compliance bench's do, because a fresh operating point far from it has
* landed outside the rails there.
dc vload 1.0 3.3 0.1
set rails_step = "upward output sweep"
.include $ROOT/bench/sink4/rails.inc
set high_plot = $curplot
dc vload 1.0 0.35 -0.05
set rails_step = "downward output sweep"
.include $ROOT/bench/sink4/rails.inc
set low_plot = $curplot
let high_points = 0
let high_points = length({$high_plot}.vo1#branch)
let low_points = 0
let low_points = length({$low_plot}.vo1#branch)
if high_points <> 24 | low_points <> 14
  echo "mc: the output sweeps have the wrong number of points"
  quit 1
end

* the last point of each sweep; a let that fails leaves 1e9 in place
let high_mean = -({$high_plot}.vo1#branch[23] + {$high_plot}.vo2#branch[23] + {$high_plot}.vo3#branch[23] + {$high_plot}.vo4#branch[23]) / 4
let low_mean = -({$low_plot}.vo1#branch[13] + {$low_plot}.vo2#branch[13] + {$low_plot}.vo3#branch[13] + {$low_plot}.vo4#branch[13]) / 4
let ratio_error_high = 1e9
let ratio_error_high = 100 * (high_mean / (-{$high_plot}.vref#branch[23] * {$trim_plot}.ratio_n) - 1)
let ratio_error_low = 1e9
let ratio_error_low = 100 * (low_mean / (-{$low_plot}.vref#branch[13] * {$trim_plot}.ratio_n) - 1)
echo "ratio_error_high_pct = $&ratio_error_high"
echo "ratio_error_low_pct = $&ratio_error_low"

let total = $trim_steps + 24 + 14
echo "runs = 1"
echo "points = $&total"
.endc
.end
