sink4 supply: VDD swept from 2.7 V to 3.6 V with every output at 1 V

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en vdd 0
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.include $ROOT/bench/sink4/trim.inc

.control
* EN follows VDD; 3.3 V is point 12
dc vdd 2.7 3.6 0.05
if length(i(vo1)) <> 19
  echo "supply: the sweep has the wrong number of points"
  quit 1
end

let control = -(i(vdd) + i(vref))
let iq = 1e6 * vecmax(control)
echo "iq_ua = $&iq"

let line1 = vecmax(abs(i(vo1) / i(vo1)[12] - 1))
let line2 = vecmax(abs(i(vo2) / i(vo2)[12] - 1))
let line3 = vecmax(abs(i(vo3) / i(vo3)[12] - 1))
let line4 = vecmax(abs(i(vo4) / i(vo4)[12] - 1))
let worst = line1
foreach next line2 line3 line4
  if $next > worst
    let worst = $next
  end
end
let line = 100 * worst
echo "line_pct = $&line"

let total = $trim_steps + 19
echo "runs = 1"
echo "points = $&total"
.endc
.end
