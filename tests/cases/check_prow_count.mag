magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -200 -400 1330 460
<< hvnsubdiff >>
rect 0 -300 1130 -240
rect 0 300 1130 360
<< hvnsubdiffcont >>
rect 10 -285 1120 -255
rect 10 315 1120 345
<< metal1 >>
rect 10 -285 1120 -255
rect 10 315 1120 345
rect -100 -300 -70 360
rect -100 -285 10 -255
rect -100 315 10 345
use check_dummy_p  U0
timestamp 0
transform 1 0 0 0 1 0
box 0 -150 130 160
use check_finger_p  U1
timestamp 0
transform 1 0 200 0 1 0
box 0 -150 130 160
use check_finger_p  U2
timestamp 0
transform 1 0 400 0 1 0
box 0 -150 130 160
use check_finger_p  U3
timestamp 0
transform 1 0 600 0 1 0
box 0 -150 130 160
use check_finger_p  U4
timestamp 0
transform 1 0 800 0 1 0
box 0 -150 130 160
use check_dummy_p  U5
timestamp 0
transform 1 0 1000 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal1 -100 0 -70 30 0 NW
<< end >>
