* stand-ins for the cmim arrays: the small cell's B 0.51 % high, the medium
* cell's A (its reference) 0.51 % high, and in the large cell B2 0.51 % high
* and B4 0.51 % low a unit
.subckt cmim_array_s top a b vss
ca top a 600f
cb top b 603.06f
.ends
.subckt cmim_array_m top a b vss
ca top a 301.53f
cb top b 1200f
.ends
.subckt cmim_array_l top c b0 b1 b2 b3 b4 vss
cc top c 300f
cb0 top b0 300f
cb1 top b1 600f
cb2 top b2 1206.12f
cb3 top b3 2400f
cb4 top b4 4775.52f
.ends
