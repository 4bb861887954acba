* stand-in sink4: 2 mA at VREF = 1.5 V, so the trim starts below its target
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) / 1.5
bout2 OUT2 VSS i = 2e-3 * v(VREF) / 1.5
bout3 OUT3 VSS i = 2e-3 * v(VREF) / 1.5
bout4 OUT4 VSS i = 2e-3 * v(VREF) / 1.5
rref VREF VSS 11925.47
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
