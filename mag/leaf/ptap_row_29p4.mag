magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 45 2940 60
rect 0 15 10 45
rect 2930 15 2940 45
rect 0 0 2940 15
<< hvpsubdiffcont >>
rect 10 15 2930 45
<< metal1 >>
rect 0 45 2940 60
rect 0 15 10 45
rect 2930 15 2940 45
rect 0 0 2940 15
<< properties >>
string FIXED_BBOX 0 0 2940 60
<< end >>
