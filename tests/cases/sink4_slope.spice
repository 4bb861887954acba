* stand-in sink4: OUT1 to OUT4 rise 0.1 %, 0.2 %, 0.3 % and 0.4 % a volt from
* their currents at 1 V, pin currents in the design ratio at 1 V
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) * (1 + 1e-3 * (v(OUT1) - 1))
bout2 OUT2 VSS i = 2e-3 * v(VREF) * (1 + 2e-3 * (v(OUT2) - 1))
bout3 OUT3 VSS i = 2e-3 * v(VREF) * (1 + 3e-3 * (v(OUT3) - 1))
bout4 OUT4 VSS i = 2e-3 * v(VREF) * (1 + 4e-3 * (v(OUT4) - 1))
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
