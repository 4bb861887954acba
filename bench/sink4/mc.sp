sink4 mc: one mismatch sample at the trimmed operating point, outputs at 1 V, then the ratio at 3.3 V and 0.35 V

* KLU runs the extracted sink about four times faster.
.option klu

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
* One sweep from 3.3 V straight down to 0.35 V: its first point is found from
* nothing at 3.3 V, where the cascode is well out of triode, and the second
* follows from it, so only one fresh operating point is added to the run.
set rails_fatal = 1
dc vload 3.3 0.35 -2.95
set rails_step = "two-point output sweep"
.include $ROOT/bench/sink4/rails.inc
let ends_points = 0
let ends_points = length(i(vo1))
if ends_points <> 2
  echo "mc: the two-point output sweep has $&ends_points points"
  quit 1
end
let ends_mean = -(i(vo1) + i(vo2) + i(vo3) + i(vo4)) / 4
let ends_error = 100 * (ends_mean / (-i(vref) * {$trim_plot}.ratio_n) - 1)
let ratio_error_high = ends_error[0]
let ratio_error_low = ends_error[1]
echo "ratio_error_high_pct = $&ratio_error_high"
echo "ratio_error_low_pct = $&ratio_error_low"

let total = $trim_steps + 2
echo "runs = 1"
echo "points = $&total"
.endc
.end
