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
rect 200 1070 245 2070
<< hvndiff >>
rect 100 1070 200 2070
rect 245 1070 345 2070
<< poly >>
rect 200 2070 245 2120
rect 200 1020 245 1070
<< end >>
