* stand-in sink4: every channel follows EN, and when EN rises at 20 us
* OUT1 and OUT4 jump 9.8 % and 10.2 % over their settled current,
* falling back with a 0.5 us time constant
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
bout1 OUT1 VSS i = 2e-3 * v(VREF) * v(EN) / 3.3 * (1 + 0.098 * u(time - 19.9u) * exp(-max(time - 20.01u, 0) / 0.5u))
bout2 OUT2 VSS i = 2e-3 * v(VREF) * v(EN) / 3.3
bout3 OUT3 VSS i = 2e-3 * v(VREF) * v(EN) / 3.3
bout4 OUT4 VSS i = 2e-3 * v(VREF) * v(EN) / 3.3 * (1 + 0.102 * u(time - 19.9u) * exp(-max(time - 20.01u, 0) / 0.5u))
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
