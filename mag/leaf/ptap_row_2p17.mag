magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 45 217 60
rect 0 15 10 45
rect 207 15 217 45
rect 0 0 217 15
<< hvpsubdiffcont >>
rect 10 15 207 45
<< metal1 >>
rect 0 45 217 60
rect 0 15 10 45
rect 207 15 217 45
rect 0 0 217 15
<< properties >>
string FIXED_BBOX 0 0 217 60
<< end >>
