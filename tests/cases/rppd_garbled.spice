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
.subckt rppd_long_s ref_a ref_b bias_a bias_b vss
rref ref_a ref_b 64k
rbias bias_a bias_b 192k
.ends
.subckt rppd_long_m top_a top_b low_a low_b vss
rtop top_a top_b 640k
rlow low_a low_b 128k
.ends
.subckt rppd_long_l top_a top_b low_a low_b vss
rtop top_a top_b 1280k
rlow low_a low_b 256k
.ends
.subckt rppd_long_p ref_a ref_b set_a set_b vss
rref ref_a ref_b 64k
rset set_a set_b 8k
.ends
