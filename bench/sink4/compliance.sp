sink4 compliance: the four outputs swept together from 0.35 V to 3.3 V

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vload load 0 1
vo1 o1 load 0
vo2 o2 load 0
vo3 o3 load 0
vo4 o4 load 0
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.include $ROOT/bench/sink4/trim.inc
.include $ROOT/bench/sink4/ratio.inc

.control
* 0.35 V alone, then 0.4 V to 3.3 V in 0.1 V steps, where 3.0 V is point 26
alter vload dc = 0.35
op
set low = $curplot
dc vload 0.4 3.3 0.1
if length(i(vo1)) <> 30
  echo "compliance: the sweep has the wrong number of points"
  quit 1
end

* each channel against its own current at 3.0 V
let dev1 = vecmax(abs(i(vo1) / i(vo1)[26] - 1))
let dev2 = vecmax(abs(i(vo2) / i(vo2)[26] - 1))
let dev3 = vecmax(abs(i(vo3) / i(vo3)[26] - 1))
let dev4 = vecmax(abs(i(vo4) / i(vo4)[26] - 1))
let low_dev1 = abs({$low}.vo1#branch / i(vo1)[26] - 1)
let low_dev2 = abs({$low}.vo2#branch / i(vo2)[26] - 1)
let low_dev3 = abs({$low}.vo3#branch / i(vo3)[26] - 1)
let low_dev4 = abs({$low}.vo4#branch / i(vo4)[26] - 1)
let worst = dev1
foreach next dev2 dev3 dev4 low_dev1 low_dev2 low_dev3 low_dev4
  if $next > worst
    let worst = $next
  end
end
let error = 100 * worst
echo "error_pct = $&error"

* the sweep at 1.0 V against the trim's own operating point
let swept_mean = (i(vo1)[6] + i(vo2)[6] + i(vo3)[6] + i(vo4)[6]) / 4
let trimmed_mean = ({$trim_plot}.vo1#branch + {$trim_plot}.vo2#branch + {$trim_plot}.vo3#branch + {$trim_plot}.vo4#branch) / 4
let sweep_check = 100 * abs(swept_mean / trimmed_mean - 1)
echo "sweep_check_pct = $&sweep_check"

let total = $trim_steps + 1 + 30
echo "runs = 1"
echo "points = $&total"
.endc
.end
