magic
tech ihp-sg13g2
timestamp 1797800246
<< nwell >>
rect 0 -62 10140 122
<< hvnsubdiff >>
rect 0 45 10140 60
rect 0 15 10 45
rect 10130 15 10140 45
rect 0 0 10140 15
<< hvnsubdiffcont >>
rect 10 15 10130 45
<< metal1 >>
rect 0 45 10140 60
rect 0 15 10 45
rect 10130 15 10140 45
rect 0 0 10140 15
<< properties >>
string FIXED_BBOX 0 0 10140 60
<< end >>
