* stand-in sink4: OUT1 follows EN through a 1.8 us time constant and OUT4 through
* a 1 us one, the others through 1 us, 2 mA at VREF = 1.0 V once settled
.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
ren EN on 1k
con on VSS 1n
ren1 EN on1 1k
con1 on1 VSS 1.8n
ren4 EN on4 1k
con4 on4 VSS 1n
bout1 OUT1 VSS i = 2e-3 * v(VREF) * v(on1) / 3.3
bout2 OUT2 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout3 OUT3 VSS i = 2e-3 * v(VREF) * v(on) / 3.3
bout4 OUT4 VSS i = 2e-3 * v(VREF) * v(on4) / 3.3
rref VREF VSS 7950.311
rdd VDD VSS 33k
.include $ROOT/tests/cases/sink4_nets.spice
.ends
