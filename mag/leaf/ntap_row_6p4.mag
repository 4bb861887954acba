magic
tech ihp-sg13g2
timestamp 1797800246
<< nwell >>
rect 0 -62 640 122
<< hvnsubdiff >>
rect 0 45 640 60
rect 0 15 10 45
rect 630 15 640 45
rect 0 0 640 15
<< hvnsubdiffcont >>
rect 10 15 630 45
<< metal1 >>
rect 0 45 640 60
rect 0 15 10 45
rect 630 15 640 45
rect 0 0 640 15
<< properties >>
string FIXED_BBOX 0 0 640 60
<< end >>
