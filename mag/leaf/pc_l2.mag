magic
tech ihp-sg13g2
timestamp 1797790597
<< poly >>
rect 0 -44 200 -37
rect 0 -74 20 -44
rect 180 -74 200 -44
rect 0 -81 200 -74
<< polycont >>
rect 20 -74 180 -44
<< metal1 >>
rect 15 -74 20 -44
rect 180 -74 185 -44
<< end >>
