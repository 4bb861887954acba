* stand-in sink4: 2 mA at its DC operating point, but in a transient OUT3
* follows EN through a 1 s time constant, so it never arrives
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
ren EN on 1k
con on VSS 1n
ren_dead EN dead 1meg
cdead dead VSS 1u
bout1 OUT1 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout2 OUT2 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout3 OUT3 VSS i = 2e-3 * v(VREF) * v(dead) / 3.3
bout4 OUT4 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
