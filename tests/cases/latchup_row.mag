magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect 0 45 2000 60
rect 0 15 10 45
rect 1990 15 2000 45
rect 0 0 2000 15
<< hvpsubdiffcont >>
rect 10 15 1990 45
<< hvndiff >>
rect 1600 2160 1800 2260
rect 100 2160 300 2260
rect 1100 2160 1300 2260
rect 600 2160 800 2260
<< end >>
