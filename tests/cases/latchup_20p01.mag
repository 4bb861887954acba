magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect 0 45 500 60
rect 0 15 10 45
rect 490 15 500 45
rect 0 0 500 15
<< hvpsubdiffcont >>
rect 10 15 490 45
<< hvnmos >>
rect 200 1061 245 2061
<< hvndiff >>
rect 100 1061 200 2061
rect 245 1061 345 2061
<< poly >>
rect 200 2061 245 2111
rect 200 1011 245 1061
<< end >>
