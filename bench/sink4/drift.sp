sink4 drift: trimmed at 27 C, then the temperature swept from -40 C to 125 C

* KLU: with the default solver the trim's operating point at ss, 3.6 V on the
* extracted sink fell back to a transient operating point in the wrong state.
.option klu

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.control
option temp = 27
.endc
.include $ROOT/bench/sink4/trim.inc

.control
dc temp -40 125 5
set swept = $curplot
if length(i(vo1)) <> 34
  echo "drift: the sweep has the wrong number of points"
  quit 1
end
let ratio = (i(vo1) + i(vo2) + i(vo3) + i(vo4)) / (4 * i(vref))
let ratio_27 = ({$trim_plot}.vo1#branch + {$trim_plot}.vo2#branch + {$trim_plot}.vo3#branch + {$trim_plot}.vo4#branch) / (4 * {$trim_plot}.vref#branch)
let drift = 100 * vecmax(abs(ratio / ratio_27 - 1))
echo "ratio_27 = $&ratio_27"
echo "ratio_drift_pct = $&drift"

* the sweep's last point against an operating point at 125 C
option temp = 125
op
let ratio_125 = (i(vo1) + i(vo2) + i(vo3) + i(vo4)) / (4 * i(vref))
let sweep_check = 100 * abs({$swept}.ratio[33] / ratio_125 - 1)
echo "sweep_check_pct = $&sweep_check"

let total = $trim_steps + 34 + 1
echo "runs = 1"
echo "points = $&total"
.endc
.end
