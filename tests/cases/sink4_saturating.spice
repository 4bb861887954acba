* stand-in sink4: channel current saturates at 1.5 mA, so 2 mA is out of reach
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 1.5e-3 * tanh(v(VREF))
bout2 OUT2 VSS i = 1.5e-3 * tanh(v(VREF))
bout3 OUT3 VSS i = 1.5e-3 * tanh(v(VREF))
bout4 OUT4 VSS i = 1.5e-3 * tanh(v(VREF))
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
