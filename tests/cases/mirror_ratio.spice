* stand-ins for the mirrors and pairs: resistors from each drain to VSS, so
* the currents at 0.2 V follow from the values. Reference 1.6 kohm (125 uA).
* mirror_ic_s output 0.51 % high, mirror_ic_m 0.51 % low, mirror_ic_l exact
.subckt mirror_ic_s dref dout g vss
rref dref vss 1.6k
rout dout vss 397.970351
.ends
.subckt mirror_ic_m dref dout g vss
rref dref vss 1.6k
rout dout vss 201.025229
.ends
.subckt mirror_ic_l dref dout g vss
rref dref vss 1.6k
rout dout vss 100
.ends
* mirror_cc_s: a 0.51 % high, b 0.49 % low
.subckt mirror_cc_s dref da db g vss
rref dref vss 1.6k
ra da vss 397.970351
rb db vss 401.969651
.ends
* mirror_cc_m: a exact, b 0.3 % high, c 0.3 % low, d 0.51 % low
.subckt mirror_cc_m dref da db dc dd g vss
rref dref vss 1.6k
ra da vss 266.666667
rb db vss 265.869059
rc dc vss 267.469074
rd dd vss 268.033638
.ends
* mirror_cc_l exact
.subckt mirror_cc_l dref da db dc dd g vss
rref dref vss 1.6k
ra da vss 100
rb db vss 100
rc dc vss 100
rd dd vss 100
.ends
* pair_s A 0.51 % high, pair_m B 0.51 % high, pair_l exact
.subckt pair_s da db ga gb vss
ra da vss 1.59188140k
rb db vss 1.6k
.ends
.subckt pair_m da db ga gb vss
ra da vss 1.6k
rb db vss 1.59188140k
.ends
.subckt pair_l da db ga gb vss
ra da vss 1.6k
rb db vss 1.6k
.ends
* mirror_cc_w20_s: a 0.49 % high, b 0.51 % low
.subckt mirror_cc_w20_s dref da db g vss
rref dref vss 1.6k
ra da vss 398.049557
rb db vss 402.050457
.ends
* mirror_cc_w20_m: a 0.51 % low, b and c exact, d 0.3 % high
.subckt mirror_cc_w20_m dref da db dc dd g vss
rref dref vss 1.6k
ra da vss 268.033638
rb db vss 266.666667
rc dc vss 266.666667
rd dd vss 265.869059
.ends
* mirror_cc_w20_l exact
.subckt mirror_cc_w20_l dref da db dc dd g vss
rref dref vss 1.6k
ra da vss 100
rb db vss 100
rc dc vss 100
rd dd vss 100
.ends
* pair_long_s A 0.51 % high, pair_long_m B 0.51 % high, pair_long_l exact
.subckt pair_long_s da db ga gb vss
ra da vss 1.59188140k
rb db vss 1.6k
.ends
.subckt pair_long_m da db ga gb vss
ra da vss 1.6k
rb db vss 1.59188140k
.ends
.subckt pair_long_l da db ga gb vss
ra da vss 1.6k
rb db vss 1.6k
.ends
* PMOS pairs, their currents from the source: pair_p_s B 0.51 % high,
* pair_p_m A 0.51 % high, pair_p_l exact
.subckt pair_p_s da db ga gb s nw
ra s da 1.6k
rb s db 1.59188140k
.ends
.subckt pair_p_m da db ga gb s nw
ra s da 1.59188140k
rb s db 1.6k
.ends
.subckt pair_p_l da db ga gb s nw
ra s da 1.6k
rb s db 1.6k
.ends
