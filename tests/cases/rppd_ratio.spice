* stand-ins for the rppd arrays: the small string 0.51 % high, the medium
* string 0.51 % low, the large one exact
.subckt rppd_array_s ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 8.0408k
.ends
.subckt rppd_array_m ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 15.9184k
.ends
.subckt rppd_array_l ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 32k
.ends
