* stand-in sink4: current affine in VREF, 2 mA at 1.0 V and zero at 0.2 V
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2.5e-3 * (v(VREF) - 0.2)
bout2 OUT2 VSS i = 2.5e-3 * (v(VREF) - 0.2)
bout3 OUT3 VSS i = 2.5e-3 * (v(VREF) - 0.2)
bout4 OUT4 VSS i = 2.5e-3 * (v(VREF) - 0.2)
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
