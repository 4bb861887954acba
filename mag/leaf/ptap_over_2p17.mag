magic
tech ihp-sg13g2
timestamp 1797800246
<< hvpsubdiff >>
rect 0 52 217 60
rect 136 8 217 52
rect 0 0 217 8
<< hvpsubdiffcont >>
rect 0 8 136 52
<< metal1 >>
rect 0 90 136 100
rect 0 60 30 90
rect 110 60 136 90
rect 0 52 136 60
rect 0 0 136 8
rect 202 0 217 100
<< via1 >>
rect 30 60 110 90
<< metal2 >>
rect 0 90 217 100
rect 0 60 30 90
rect 110 60 217 90
rect 0 0 217 60
<< properties >>
string FIXED_BBOX 0 0 217 100
<< end >>
