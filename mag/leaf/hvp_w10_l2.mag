magic
tech ihp-sg13g2
timestamp 1797790597
<< nwell >>
rect -36 -62 376 1062
<< hvpmos >>
rect 70 0 270 1000
<< hvpdiff >>
rect 26 993 70 1000
rect 26 7 33 993
rect 63 7 70 993
rect 26 0 70 7
rect 270 993 314 1000
rect 270 7 277 993
rect 307 7 314 993
rect 270 0 314 7
<< hvpdiffc >>
rect 33 7 63 993
rect 277 7 307 993
<< poly >>
rect 70 1000 270 1050
rect 70 -37 270 0
<< metal1 >>
rect 33 993 63 1000
rect 33 -90 63 7
rect 277 993 307 1060
rect 277 0 307 7
rect 155 -90 185 -74
use pc_l2  gate
timestamp 1797790597
transform 1 0 70 0 1 0
box 0 -81 200 -37
<< properties >>
string FIXED_BBOX 0 -90 340 1060
<< end >>
