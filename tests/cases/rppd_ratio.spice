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
* the 126 um units: the bias string 0.51 % high, the divider's top 0.51 %
* high at half size, the whole divider exact and RSET 0.51 % low
.subckt rppd_long_s ref_a ref_b bias_a bias_b vss
rref ref_a ref_b 64k
rbias bias_a bias_b 192.9792k
.ends
.subckt rppd_long_m top_a top_b low_a low_b vss
rtop top_a top_b 643.264k
rlow low_a low_b 128k
.ends
.subckt rppd_long_l top_a top_b low_a low_b vss
rtop top_a top_b 1280k
rlow low_a low_b 256k
.ends
.subckt rppd_long_p ref_a ref_b set_a set_b vss
rref ref_a ref_b 64k
rset set_a set_b 7.9592k
.ends
