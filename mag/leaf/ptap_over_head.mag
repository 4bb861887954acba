magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 0 40 60
<< metal1 >>
rect 0 0 40 100
<< properties >>
string FIXED_BBOX 0 0 40 100
<< end >>
