magic
tech ihp-sg13g2
timestamp 1797790597
<< hvpsubdiff >>
rect 0 45 340 60
rect 0 15 10 45
rect 330 15 340 45
rect 0 0 340 15
<< hvpsubdiffcont >>
rect 10 15 330 45
<< metal1 >>
rect 0 45 340 60
rect 0 15 10 45
rect 330 15 340 45
rect 0 0 340 15
<< end >>
