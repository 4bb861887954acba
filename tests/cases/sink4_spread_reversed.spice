* stand-in sink4: OUT1 1 % low and OUT3 1 % high against OUT2 and OUT4
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 1.98e-3 * v(VREF)
bout2 OUT2 VSS i = 2e-3 * v(VREF)
bout3 OUT3 VSS i = 2.02e-3 * v(VREF)
bout4 OUT4 VSS i = 2e-3 * v(VREF)
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
