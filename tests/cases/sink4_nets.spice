* the state nets that the benches guess and hold to the rails, each on a
* 1e12 ohm chain from VDD to VSS; included inside a stand-in sink4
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
