magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 52 540 60
rect 459 8 540 52
rect 0 0 540 8
<< hvpsubdiffcont >>
rect 0 8 459 52
<< metal1 >>
rect 0 90 459 100
rect 0 60 30 90
rect 430 60 459 90
rect 0 52 459 60
rect 0 0 459 8
rect 525 0 540 100
<< via1 >>
rect 30 60 430 90
<< metal2 >>
rect 0 90 540 100
rect 0 60 30 90
rect 430 60 540 90
rect 0 0 540 60
<< properties >>
string FIXED_BBOX 0 0 540 100
<< end >>
