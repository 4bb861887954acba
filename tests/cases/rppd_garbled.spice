* stand-ins for the rppd arrays; the large string's line has lost its value
.subckt rppd_array_s ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 8k
.ends
.subckt rppd_array_m ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b 16k
.ends
.subckt rppd_array_l ref_a ref_b out_a out_b vss
rref ref_a ref_b 2k
rout out_a out_b
.ends
