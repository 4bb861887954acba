magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect -260 -360 390 -345
rect -260 -315 390 -300
rect -260 -345 -245 -315
rect 375 -345 390 -315
rect -260 300 390 315
rect -260 345 390 360
rect -260 315 -245 345
rect 375 315 390 345
rect -260 -300 -245 300
rect -215 -300 -200 300
rect 330 -300 345 300
rect 375 -300 390 300
<< hvpsubdiffcont >>
rect -245 -345 375 -315
rect -245 315 375 345
rect -245 -300 -215 300
rect 345 -300 375 300
<< nwell >>
rect 380 -400 500 400
<< metal1 >>
rect -245 -375 -215 -345
use check_finger  xb
timestamp 0
transform 1 0 0 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal1 -245 -375 -215 -345 0 VSS
<< end >>
