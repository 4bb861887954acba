* stand-in cut off in the middle of an expression
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * (v(VREF)
.ends
