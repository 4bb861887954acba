magic
tech ihp-sg13g2
timestamp 0
<< hvnmos >>
rect 200 1060 245 2060
<< hvndiff >>
rect 100 1060 200 2060
rect 245 1060 345 2060
<< poly >>
rect 200 2060 245 2110
rect 200 1010 245 1060
<< end >>
