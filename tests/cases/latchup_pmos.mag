magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect 0 4000 4000 5000
<< hvpsubdiff >>
rect 0 45 500 60
rect 0 15 10 45
rect 490 15 500 45
rect 0 0 500 15
<< hvpsubdiffcont >>
rect 10 15 490 45
<< hvnmos >>
rect 200 160 245 560
<< hvndiff >>
rect 100 160 200 560
rect 245 160 345 560
<< poly >>
rect 200 560 245 610
rect 200 110 245 160
<< hvpmos >>
rect 200 4200 245 4800
<< hvpdiff >>
rect 100 4200 200 4800
rect 245 4200 345 4800
<< hvnsubdiff >>
rect 3600 4400 3900 4600
<< end >>
