* stand-in sink4 as sink4_linear, with a node held only by two capacitors,
* which KLU cannot solve at DC
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF)
bout2 OUT2 VSS i = 2e-3 * v(VREF)
bout3 OUT3 VSS i = 2e-3 * v(VREF)
bout4 OUT4 VSS i = 2e-3 * v(VREF)
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
cfloat_top VDD floating 1p
cfloat_bottom floating VSS 1p
.ends
