magic
tech ihp-sg13g2
timestamp 1797800246
<< nwell >>
rect -36 -62 676 2062
<< hvpmos >>
rect 70 0 570 2000
<< hvpdiff >>
rect 26 1993 70 2000
rect 26 7 33 1993
rect 63 7 70 1993
rect 26 0 70 7
rect 570 1993 614 2000
rect 570 7 577 1993
rect 607 7 614 1993
rect 570 0 614 7
<< hvpdiffc >>
rect 33 7 63 1993
rect 577 7 607 1993
<< poly >>
rect 70 2000 570 2050
rect 70 -44 570 0
rect 70 -74 90 -44
rect 550 -74 570 -44
rect 70 -81 570 -74
<< polycont >>
rect 90 -74 550 -44
<< metal1 >>
rect 33 1993 63 2000
rect 33 -90 63 7
rect 577 1993 607 2060
rect 577 0 607 7
rect 85 -74 90 -44
rect 550 -74 555 -44
rect 305 -90 335 -74
<< properties >>
string FIXED_BBOX 0 -90 640 2060
<< end >>
