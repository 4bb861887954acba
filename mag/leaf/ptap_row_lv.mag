magic
tech ihp-sg13g2
timestamp 1797790597
<< psubdiff >>
rect 0 45 190 60
rect 0 15 10 45
rect 180 15 190 45
rect 0 0 190 15
<< psubdiffcont >>
rect 10 15 180 45
<< metal1 >>
rect 0 45 190 60
rect 0 15 10 45
rect 180 15 190 45
rect 0 0 190 15
<< end >>
