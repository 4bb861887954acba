magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 45 540 60
rect 0 15 10 45
rect 530 15 540 45
rect 0 0 540 15
<< hvpsubdiffcont >>
rect 10 15 530 45
<< metal1 >>
rect 0 45 540 60
rect 0 15 10 45
rect 530 15 540 45
rect 0 0 540 15
<< properties >>
string FIXED_BBOX 0 0 540 60
<< end >>
