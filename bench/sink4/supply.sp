sink4 supply: VDD swept from 2.7 V to 3.6 V with every output at 1 V

* KLU: 23 s to 29 s a run against 139 s to 164 s with the default solver, and
* the same figures to four digits, on the extracted sink of the CI runs at
* commits dcac29c and bd06bf3.
.option klu reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en vdd 0
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4

.include $ROOT/bench/sink4/state.inc
.include $ROOT/bench/sink4/trim.inc

.control
* EN follows VDD. Both sweeps start at the trim's own VDD and step away
* from it, because a fresh operating point far from it can land outside the
* rails; together they hold every 50 mV step from 2.7 V to 3.6 V.
let start = {$trim_plot}.vdd
set start = "$&start"
dc vdd $start 2.7 -0.05
set rails_step = "downward sweep"
.include $ROOT/bench/sink4/rails.inc
set down = $curplot
dc vdd $start 3.6 0.05
set rails_step = "upward sweep"
.include $ROOT/bench/sink4/rails.inc
set up = $curplot
let steps = 0
let steps = length({$down}.vdd) + length({$up}.vdd)
if steps <> 20
  echo "supply: the sweeps have the wrong number of points"
  quit 1
end

* each channel against its own current at 3.3 V, which either sweep may
* hold; a let that fails leaves 1e9 in place, which fails the row
let iq = 0
let worst = 0
foreach channel vo1 vo2 vo3 vo4
  let nominal_sum = 0
  let nominal_count = 0
  foreach sweep $down $up
    let nominal = abs({$sweep}.vdd - 3.3) lt 1e-6
    let nominal_sum = nominal_sum + mean(nominal * {$sweep}.{$channel}#branch) * length(nominal)
    let nominal_count = nominal_count + mean(nominal) * length(nominal)
  end
  if nominal_count < 1
    echo "supply: neither sweep holds VDD = 3.3 V"
    quit 1
  end
  let at_nominal = nominal_sum / nominal_count
  foreach sweep $down $up
    let line = 1e9
    let line = vecmax(abs({$sweep}.{$channel}#branch / at_nominal - 1))
    if line > worst
      let worst = line
    end
  end
end
foreach sweep $down $up
  let control = 1e9
  let control = 1e6 * vecmax(-({$sweep}.vdd#branch + {$sweep}.vref#branch))
  if control > iq
    let iq = control
  end
end
echo "iq_ua = $&iq"
let line = 100 * worst
echo "line_pct = $&line"

let total = $trim_steps + 20
echo "runs = 1"
echo "points = $&total"
.endc
.end
