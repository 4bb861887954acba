* stand-ins for the cmim arrays; B3 of the large array reaches no top plate
.subckt cmim_array_s top a b vss
ca top a 600f
cb top b 600f
.ends
.subckt cmim_array_m top a b vss
ca top a 300f
cb top b 1200f
.ends
.subckt cmim_array_l top c b0 b1 b2 b3 b4 vss
cc top c 300f
cb0 top b0 300f
cb1 top b1 600f
cb2 top b2 1200f
cb3 vss b3 2400f
cb4 top b4 4800f
.ends
