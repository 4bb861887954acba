magic
tech ihp-sg13g2
timestamp 1797800246
<< nwell >>
rect 0 -62 340 122
<< hvnsubdiff >>
rect 0 45 340 60
rect 0 15 10 45
rect 330 15 340 45
rect 0 0 340 15
<< hvnsubdiffcont >>
rect 10 15 330 45
<< metal1 >>
rect 0 45 340 60
rect 0 15 10 45
rect 330 15 340 45
rect 0 0 340 15
<< properties >>
string FIXED_BBOX 0 0 340 60
<< end >>
