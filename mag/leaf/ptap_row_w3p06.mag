magic
tech ihp-sg13g2
timestamp 1797790597
<< psubdiff >>
rect 0 45 306 60
rect 0 15 10 45
rect 296 15 306 45
rect 0 0 306 15
<< psubdiffcont >>
rect 10 15 296 45
<< metal1 >>
rect 0 45 306 60
rect 0 15 10 45
rect 296 15 306 45
rect 0 0 306 15
<< end >>
