* stand-in sink4 for the ratio cross-check: channel currents of 1.6 mA to
* 1.9 mA per volt of VREF above 0.2 V, and a VREF pin that is 10.6 kohm to VSS
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 1.6e-3 * (v(VREF) - 0.2)
bout2 OUT2 VSS i = 1.7e-3 * (v(VREF) - 0.2)
bout3 OUT3 VSS i = 1.8e-3 * (v(VREF) - 0.2)
bout4 OUT4 VSS i = 1.9e-3 * (v(VREF) - 0.2)
rref VREF VSS 10.6k
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
