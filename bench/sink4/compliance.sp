sink4 compliance: the four outputs swept together from 0.35 V to 3.3 V

* KLU: 23 s to 29 s a run against 139 s to 164 s with the default solver, and
* the same figures to four digits, on the extracted sink of the CI runs at
* commits dcac29c and bd06bf3.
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
* Both sweeps start at the trim's own point, 1.0 V, and step away from it,
* because a fresh operating point far from it has landed outside the rails.
dc vload 1.0 0.35 -0.05
set rails_step = "downward sweep"
.include $ROOT/bench/sink4/rails.inc
set down = $curplot
dc vload 1.0 3.3 0.1
set rails_step = "upward sweep"
.include $ROOT/bench/sink4/rails.inc
let down_points = 0
let down_points = length({$down}.vo1#branch)
let up_points = 0
let up_points = length(i(vo1))
if down_points <> 14 | up_points <> 24
  echo "compliance: the sweeps have the wrong number of points"
  quit 1
end

* each channel against its own current at 3.0 V, point 20 of the upward sweep
let worst = 0
* a let that fails leaves 1e9 in place, which fails the row
foreach channel vo1 vo2 vo3 vo4
  let at_3v = 0
  let at_3v = i($channel)[20]
  let dev_up = 1e9
  let dev_up = vecmax(abs(i($channel) / at_3v - 1))
  let dev_down = 1e9
  let dev_down = vecmax(abs({$down}.{$channel}#branch / at_3v - 1))
  if dev_up > worst
    let worst = dev_up
  end
  if dev_down > worst
    let worst = dev_down
  end
end
let error = 100 * worst
echo "error_pct = $&error"

* each sweep's first point against the trim's own operating point
let trimmed_mean = ({$trim_plot}.vo1#branch + {$trim_plot}.vo2#branch + {$trim_plot}.vo3#branch + {$trim_plot}.vo4#branch) / 4
let up_mean = (i(vo1)[0] + i(vo2)[0] + i(vo3)[0] + i(vo4)[0]) / 4
let down_mean = ({$down}.vo1#branch[0] + {$down}.vo2#branch[0] + {$down}.vo3#branch[0] + {$down}.vo4#branch[0]) / 4
let sweep_check = 100 * abs(up_mean / trimmed_mean - 1)
let down_check = 100 * abs(down_mean / trimmed_mean - 1)
if down_check > sweep_check
  let sweep_check = down_check
end
echo "sweep_check_pct = $&sweep_check"

let total = $trim_steps + 14 + 24
echo "runs = 1"
echo "points = $&total"
.endc
.end
