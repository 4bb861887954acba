sink4 enable: EN stepped high with VDD up, then VDD ramped from 0 V with EN tied to VDD

* KLU runs the extracted sink about four times faster.
.option klu reltol=1e-4

.param vref_trim=1.2 vdd_start={vdd} vdd_end=1n en_start=20u en_end=20.01u guesses=1
vdd vdd 0 dc {vdd} pwl(0 {vdd_start} {vdd_end} {vdd})
vref vref 0 dc {vref_trim}
ven en 0 dc {vdd} pwl(0 0 {en_start} 0 {en_end} {vdd})
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4

* starting guesses: 1 for EN high, 2 for EN low, 0 for none
.if (guesses == 1)
.include $ROOT/bench/sink4/state.inc
.elseif (guesses == 2)
.include $ROOT/bench/sink4/state_en_low.inc
.endif
.include $ROOT/bench/sink4/trim.inc

.control
option noinit
* every later run keeps the trimmed VREF through reset
alterparam vref_trim = $trim_vref
set trimmed = $trim_plot
set worst_final = 0
set worst_settle = 0
set total = $trim_steps

* EN rises at 20 us; settled from the last time any channel is outside 1 %
alterparam guesses = 2
reset
tran 10n 60u 0 20n
let steps = 0
let steps = length(time)
if steps = 0
  echo "enable: the transient of the EN step failed"
  quit 1
end
let settle = 0
let final = 0
let peak = 0
foreach output vo1 vo2 vo3 vo4
  let ratio = {$output}#branch / {$trimmed}.{$output}#branch
  let error = abs(ratio - 1)
  let outside = (error gt 0.01) * vector(length(error))
  let last = vecmax(outside)
  let leaves = time[last] - 20u
  if leaves > settle
    let settle = leaves
  end
  if error[length(error) - 1] > final
    let final = error[length(error) - 1]
  end
  if vecmax(ratio) - 1 > peak
    let peak = vecmax(ratio) - 1
  end
end
let settle_us = 1e6 * settle
echo "settle_us = $&settle_us"
* a channel that never rises above its trimmed current reads 0
let overshoot_pct = 100 * peak
echo "overshoot_pct = $&overshoot_pct"
let kick_peak = vecmax(v(xdut.kick))
let core_peak = vecmax(v(xdut.core))
echo "en_kick_peak_v = $&kick_peak"
echo "en_core_peak_v = $&core_peak"
let final_pct = 100 * final
echo "en_step_final_pct = $&final_pct"
if final_pct > $worst_final
  set worst_final = "$&final_pct"
end
let count = $total + length(time)
set total = "$&count"

* VDD from 0 V in 10 us and in 1 ms, EN following it, every node from 0 V
* With uic ngspice starts a node from its .nodeset value, so the ramps run
* without guesses.
foreach ramp 10u 1m
  alterparam guesses = 0
  alterparam vdd_start = 0
  alterparam vdd_end = $ramp
  alterparam en_start = 1p
  alterparam en_end = $ramp
  reset
  let window = $ramp + 100u
  let largest_step = window / 4000
  tran $&largest_step $&window 0 $&largest_step uic
  let steps = 0
  let steps = length(time)
  if steps = 0
    echo "enable: the transient of the $ramp ramp failed"
    quit 1
  end
  let final = 0
  let settle = 0
  foreach output vo1 vo2 vo3 vo4
    let error = abs({$output}#branch / {$trimmed}.{$output}#branch - 1)
    if error[length(error) - 1] > final
      let final = error[length(error) - 1]
    end
    let outside = (error gt 0.01) * vector(length(error))
    let last = vecmax(outside)
    let leaves = time[last] - $ramp
    if leaves > settle
      let settle = leaves
    end
  end
  let final_pct = 100 * final
  let ramp_us = 1e6 * $ramp
  echo "ramp_us = $&ramp_us"
  echo "ramp_final_pct = $&final_pct"
  if final_pct > $worst_final
    set worst_final = "$&final_pct"
  end
  * a channel already within 1 % when the ramp ends reads 0
  let settle_us = 1e6 * settle
  echo "ramp_settle_us = $&settle_us"
  let kick_peak = vecmax(v(xdut.kick))
  let core_peak = vecmax(v(xdut.core))
  echo "ramp_kick_peak_v = $&kick_peak"
  echo "ramp_core_peak_v = $&core_peak"
  if settle_us > $worst_settle
    set worst_settle = "$&settle_us"
  end
  let count = $total + length(time)
  set total = "$&count"
end

echo "final_error_pct = $worst_final"
echo "power_up_settle_us = $worst_settle"
echo "runs = 1"
echo "points = $total"
.endc
.end
