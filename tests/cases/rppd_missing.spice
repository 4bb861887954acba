* stand-ins for the rppd arrays with the large array left out
.subckt rppd_array_s ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 8k
.ends
.subckt rppd_array_m ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 16k
.ends
