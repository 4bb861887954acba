magic
tech ihp-sg13g2
timestamp 1797800246
<< hvnmos >>
rect 70 0 1470 350
<< hvndiff >>
rect 26 343 70 350
rect 26 7 33 343
rect 63 7 70 343
rect 26 0 70 7
rect 1470 343 1514 350
rect 1470 7 1477 343
rect 1507 7 1514 343
rect 1470 0 1514 7
<< hvndiffc >>
rect 33 7 63 343
rect 1477 7 1507 343
<< poly >>
rect 70 350 1470 400
rect 70 -44 1470 0
rect 70 -74 90 -44
rect 1450 -74 1470 -44
rect 70 -81 1470 -74
<< polycont >>
rect 90 -74 1450 -44
<< metal1 >>
rect 33 343 63 350
rect 33 -70 63 7
rect 1477 343 1507 350
rect 85 -70 90 -44
rect 33 -74 90 -70
rect 1450 -70 1455 -44
rect 1477 -70 1507 7
rect 1450 -74 1507 -70
rect 33 -90 1507 -74
<< properties >>
string FIXED_BBOX 0 -90 1540 410
<< end >>
