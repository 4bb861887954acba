sink4 drift: trimmed at 27 C, then the temperature swept from -40 C to 125 C

* KLU runs the extracted sink about four times faster.
.option klu reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.include $ROOT/bench/sink4/state.inc
.control
option temp = 27
.endc
.include $ROOT/bench/sink4/trim.inc

.control
* Both sweeps start at the trim's own 27 C and step away from it, because a
* fresh operating point far from it can land outside the rails. Steps of
* 3.35 K and 4.9 K end on -40 C and 125 C; each stop lies 0.1 mK beyond, so
* that rounding keeps the end point.
dc temp 27 -40.0001 -3.35
set rails_step = "downward sweep"
.include $ROOT/bench/sink4/rails.inc
set cold = $curplot
dc temp 27 125.0001 4.9
set rails_step = "upward sweep"
.include $ROOT/bench/sink4/rails.inc
set swept = $curplot
let cold_points = 0
let cold_points = length({$cold}.vo1#branch)
let warm_points = 0
let warm_points = length(i(vo1))
if cold_points <> 21 | warm_points <> 21
  echo "drift: the sweeps have the wrong number of points"
  quit 1
end
let ratio_27 = ({$trim_plot}.vo1#branch + {$trim_plot}.vo2#branch + {$trim_plot}.vo3#branch + {$trim_plot}.vo4#branch) / (4 * {$trim_plot}.vref#branch)
let drift = 0
* a let that fails leaves 1e9 in place, which fails the row
foreach sweep $cold $swept
  let ratio = 1e9
  let ratio = ({$sweep}.vo1#branch + {$sweep}.vo2#branch + {$sweep}.vo3#branch + {$sweep}.vo4#branch) / (4 * {$sweep}.vref#branch)
  let sweep_drift = 100 * vecmax(abs(ratio / ratio_27 - 1))
  if sweep_drift > drift
    let drift = sweep_drift
  end
end
echo "ratio_27 = $&ratio_27"
echo "ratio_drift_pct = $&drift"

* the sweep's last point against an operating point at 125 C
option temp = 125
op
set rails_step = "operating point at 125 c"
.include $ROOT/bench/sink4/rails.inc
let ratio_125 = (i(vo1) + i(vo2) + i(vo3) + i(vo4)) / (4 * i(vref))
let ratio_swept = ({$swept}.vo1#branch[20] + {$swept}.vo2#branch[20] + {$swept}.vo3#branch[20] + {$swept}.vo4#branch[20]) / (4 * {$swept}.vref#branch[20])
let sweep_check = 100 * abs(ratio_swept / ratio_125 - 1)
echo "sweep_check_pct = $&sweep_check"

let total = $trim_steps + 21 + 21 + 1
echo "runs = 1"
echo "points = $&total"
.endc
.end
