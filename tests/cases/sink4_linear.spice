* stand-in sink4: every channel 2 mA at VREF = 1.0 V while EN is high, pin
* currents in the design ratio
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = v(EN) > 1.5 ? 2e-3 * v(VREF) : 0
bout2 OUT2 VSS i = v(EN) > 1.5 ? 2e-3 * v(VREF) : 0
bout3 OUT3 VSS i = v(EN) > 1.5 ? 2e-3 * v(VREF) : 0
bout4 OUT4 VSS i = v(EN) > 1.5 ? 2e-3 * v(VREF) : 0
rref VREF VSS 7950.311
rdd VDD VSS 33k
.ends
