* stand-in with the wrong cell name, so the bench has no sink4
.subckt sink3 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
rref VREF VSS 7950.311
.ends
