magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect 0 2990 60 3000
rect 0 10 15 2990
rect 45 10 60 2990
rect 0 0 60 10
<< hvpsubdiffcont >>
rect 15 10 45 2990
<< hvndiff >>
rect 2100 500 2260 700
rect 2100 1500 2560 1700
<< end >>
