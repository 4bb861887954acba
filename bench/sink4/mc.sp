sink4 mc: one mismatch sample at the trimmed operating point, outputs at 1 V

* KLU runs the extracted sink about four times faster.
.option klu

vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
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

echo "runs = 1"
echo "points = $trim_steps"
.endc
.end
