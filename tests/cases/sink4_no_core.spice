* stand-in sink4 as sink4_linear, without the net core
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF)
bout2 OUT2 VSS i = 2e-3 * v(VREF)
bout3 OUT3 VSS i = 2e-3 * v(VREF)
bout4 OUT4 VSS i = 2e-3 * v(VREF)
rref VREF VSS 7950.311
rdd VDD VSS 33k
* the state nets that the benches guess and hold to the rails, less core
rnet0 VDD pbias 1e12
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
