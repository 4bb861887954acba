* stand-in sink4: every channel 0.3 % a volt of pbias above 2 mA at VREF = 1.0 V,
* and pbias has 1 uF on the 1e12 ohm net chain, so a ramp keeps the level it
* starts pbias from
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) * (1 + 0.003 * v(pbias))
bout2 OUT2 VSS i = 2e-3 * v(VREF) * (1 + 0.003 * v(pbias))
bout3 OUT3 VSS i = 2e-3 * v(VREF) * (1 + 0.003 * v(pbias))
bout4 OUT4 VSS i = 2e-3 * v(VREF) * (1 + 0.003 * v(pbias))
rref VREF VSS 7950.311
rdd VDD VSS 33k
cpbias pbias VSS 1u
.include $ROOT/tests/cases/sink4_nets.spice
.ends
