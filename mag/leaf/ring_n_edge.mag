magic
tech ihp-sg13g2
timestamp 1797790597
<< nwell >>
rect 0 -62 100 122
<< hvnsubdiff >>
rect 0 45 100 60
rect 0 15 10 45
rect 90 15 100 45
rect 0 0 100 15
<< hvnsubdiffcont >>
rect 10 15 90 45
<< metal1 >>
rect 0 45 100 60
rect 0 15 10 45
rect 90 15 100 45
rect 0 0 100 15
<< properties >>
string FIXED_BBOX 0 0 100 60
<< end >>
