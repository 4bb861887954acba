magic
tech ihp-sg13g2
timestamp 1797790597
<< hvpsubdiff >>
rect 0 45 60 60
rect 0 15 15 45
rect 45 15 60 45
rect 0 0 60 15
<< hvpsubdiffcont >>
rect 15 15 45 45
<< metal1 >>
rect 0 45 60 60
rect 0 15 15 45
rect 45 15 60 45
rect 0 0 60 15
<< properties >>
string FIXED_BBOX 0 0 60 60
<< end >>
