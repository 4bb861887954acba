magic
tech ihp-sg13g2
timestamp 1797790597
<< checkpaint >>
rect -974 -1000 1314 2000
rect -930 -1081 1270 -1000
<< hvnmos >>
rect 70 0 270 1000
<< poly >>
rect 70 1000 270 1050
rect 70 -37 270 0
<< metal1 >>
rect 277 1000 307 1060
rect 33 -90 63 0
rect 155 -90 185 -74
use sd_w10  drain
timestamp 1797790597
transform 1 0 270 0 1 0
box 0 0 44 1000
use pc_l2  gate
timestamp 1797790597
transform 1 0 70 0 1 0
box 0 -81 200 -37
use sd_w10  source
timestamp 1797790597
transform 1 0 26 0 1 0
box 0 0 44 1000
<< properties >>
string FIXED_BBOX 0 -90 340 1060
<< end >>
