* stand-in sink4: OUT1 falls 0.1 % and OUT3 0.3 % a volt below 3.0 V, and
* OUT2 and OUT4 0.2 % and 0.4 % a volt of VDD below 3.3 V
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) * (1 + 1e-3 * (v(OUT1) - 3))
bout2 OUT2 VSS i = 2e-3 * v(VREF) * (1 + 2e-3 * (v(VDD) - 3.3))
bout3 OUT3 VSS i = 2e-3 * v(VREF) * (1 + 3e-3 * (v(OUT3) - 3))
bout4 OUT4 VSS i = 2e-3 * v(VREF) * (1 + 4e-3 * (v(VDD) - 3.3))
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
