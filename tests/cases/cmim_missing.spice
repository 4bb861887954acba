* stand-ins for the cmim arrays with the large array left out
.subckt cmim_array_s top a b vss
ca top a 600f
cb top b 600f
.ends
.subckt cmim_array_m top a b vss
ca top a 300f
cb top b 1200f
.ends
