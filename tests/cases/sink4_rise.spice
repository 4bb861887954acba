* stand-in sink4: OUT1 falls 0.1 % a volt below 3.0 V and OUT2 rises 1 % a
* volt above it; OUT3 rises 1 % a volt of VDD above 3.3 V and OUT4 falls
* 0.4 % a volt below it; the VDD pin current falls as VDD rises
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) * (1 + 1e-3 * min(v(OUT1) - 3, 0))
bout2 OUT2 VSS i = 2e-3 * v(VREF) * (1 + 1e-2 * max(v(OUT2) - 3, 0))
bout3 OUT3 VSS i = 2e-3 * v(VREF) * (1 + 1e-2 * max(v(VDD) - 3.3, 0))
bout4 OUT4 VSS i = 2e-3 * v(VREF) * (1 + 4e-3 * min(v(VDD) - 3.3, 0))
rref VREF VSS 7950.311
bdd VDD VSS i = 1e-4 * (4 - v(VDD))
.include $ROOT/tests/cases/sink4_nets.spice
.ends
