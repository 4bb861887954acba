magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -200 360 2530 600
<< hvpsubdiff >>
rect 0 -300 2330 -240
rect 0 300 2330 360
<< hvpsubdiffcont >>
rect 10 -285 2320 -255
rect 10 315 2320 345
<< metal1 >>
rect 10 -285 2320 -255
rect 10 315 2320 345
rect -100 -300 -70 360
rect -100 -285 10 -255
rect -100 315 10 345
use check_dummy  U0
timestamp 0
transform 1 0 0 0 1 0
box 0 -150 130 160
use check_finger  U1
timestamp 0
transform 1 0 200 0 1 0
box 0 -150 130 160
use check_finger  U2
timestamp 0
transform 1 0 400 0 1 0
box 0 -150 130 160
use check_finger  U3
timestamp 0
transform 1 0 600 0 1 0
box 0 -150 130 160
use check_finger  U4
timestamp 0
transform 1 0 800 0 1 0
box 0 -150 130 160
use check_finger  U5
timestamp 0
transform 1 0 1000 0 1 0
box 0 -150 130 160
use check_finger  U6
timestamp 0
transform 1 0 1200 0 1 0
box 0 -150 130 160
use check_finger  U7
timestamp 0
transform 1 0 1400 0 1 0
box 0 -150 130 160
use check_finger  U8
timestamp 0
transform 1 0 1600 0 1 0
box 0 -150 130 160
use check_finger  U9
timestamp 0
transform 1 0 1800 0 1 0
box 0 -150 130 160
use check_finger  U10
timestamp 0
transform 1 0 2000 0 1 0
box 0 -150 130 160
use check_dummy  U11
timestamp 0
transform 1 0 2200 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal1 -100 0 -70 30 0 VSS
<< end >>
