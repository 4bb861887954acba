magic
tech ihp-sg13g2
timestamp 1797800246
<< hvnmos >>
rect 70 0 470 2000
<< hvndiff >>
rect 26 1993 70 2000
rect 26 7 33 1993
rect 63 7 70 1993
rect 26 0 70 7
rect 470 1993 514 2000
rect 470 7 477 1993
rect 507 7 514 1993
rect 470 0 514 7
<< hvndiffc >>
rect 33 7 63 1993
rect 477 7 507 1993
<< poly >>
rect 70 2000 470 2050
rect 70 -44 470 0
rect 70 -74 90 -44
rect 450 -74 470 -44
rect 70 -81 470 -74
<< polycont >>
rect 90 -74 450 -44
<< metal1 >>
rect 33 1993 63 2000
rect 33 -90 63 7
rect 477 1993 507 2060
rect 477 0 507 7
rect 85 -74 90 -44
rect 450 -74 455 -44
rect 255 -90 285 -74
<< properties >>
string FIXED_BBOX 0 -90 540 2060
<< end >>
