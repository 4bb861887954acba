* stand-in sink4: sink4_slow with a node that has no operating point while EN
* is low, so the transient of the EN step cannot start
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
ren EN on 1k
con on VSS 1n
bout1 OUT1 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout2 OUT2 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout3 OUT3 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout4 OUT4 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
rref VREF VSS 7950.311
rdd VDD VSS 33k
bstuck stuck VSS i = v(EN) < 1 ? 1e-3 : v(stuck)
.include $ROOT/tests/cases/sink4_nets.spice
.ends
