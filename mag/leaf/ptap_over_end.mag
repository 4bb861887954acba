magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 52 40 60
rect 30 8 40 52
rect 0 0 40 8
<< hvpsubdiffcont >>
rect 0 8 30 52
<< metal1 >>
rect 0 52 40 100
rect 30 8 40 52
rect 0 0 40 8
<< properties >>
string FIXED_BBOX 0 0 40 100
<< end >>
