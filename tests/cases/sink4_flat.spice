* stand-in sink4: every channel 2.4 mA whatever VREF, so the trim's secant
* has no slope and its proportional steps never reach 2 mA
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
iout1 OUT1 VSS 2.4e-3
iout2 OUT2 VSS 2.4e-3
iout3 OUT3 VSS 2.4e-3
iout4 OUT4 VSS 2.4e-3
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
