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
rect 200 1060 245 2060
<< hvndiff >>
rect 100 1060 200 2060
rect 245 1060 345 2060
<< poly >>
rect 200 2060 245 2110
rect 200 1010 245 1060
<< end >>
