magic
tech ihp-sg13g2
timestamp 1797800246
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
rect 70 -44 270 0
rect 70 -74 90 -44
rect 250 -74 270 -44
rect 70 -81 270 -74
<< polycont >>
rect 90 -74 250 -44
<< metal1 >>
rect 33 993 63 1000
rect 33 -70 63 7
rect 277 993 307 1000
rect 85 -70 90 -44
rect 33 -74 90 -70
rect 250 -70 255 -44
rect 277 -70 307 7
rect 250 -74 307 -70
rect 33 -90 307 -74
<< properties >>
string FIXED_BBOX 0 -90 340 1060
<< end >>
