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
* the state nets that the benches guess and hold to the rails
rnet0 VDD pbias 1e12
rnet1 pbias core 1e12
rnet2 core kick 1e12
rnet3 kick enb 1e12
rnet4 enb vg 1e12
rnet5 vg g1 1e12
rnet6 g1 g2 1e12
rnet7 g2 g3 1e12
rnet8 g3 g4 1e12
rnet9 g4 d1 1e12
rnet10 d1 d2 1e12
rnet11 d2 d3 1e12
rnet12 d3 d4 1e12
rnet13 d4 xr 1e12
rnet14 xr vdref 1e12
rnet15 vdref VSS 1e12
.ends
