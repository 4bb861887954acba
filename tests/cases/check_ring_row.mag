magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect -260 -360 1190 -345
rect -260 -315 1190 -300
rect -260 -345 -245 -315
rect 1175 -345 1190 -315
rect -260 300 1190 315
rect -260 345 1190 360
rect -260 315 -245 345
rect 1175 315 1190 345
rect -260 -300 -245 300
rect -215 -300 -200 300
rect 1130 -300 1145 300
rect 1175 -300 1190 300
<< hvpsubdiffcont >>
rect -245 -345 1175 -315
rect -245 315 1175 345
rect -245 -300 -215 300
rect 1145 -300 1175 300
<< via1 >>
rect 10 -150 30 -120
rect 210 -150 230 -120
rect 250 -100 280 -70
rect 300 110 320 140
rect 410 -150 430 -120
rect 450 -100 480 -70
rect 500 110 520 140
rect 610 -150 630 -120
rect 650 -100 680 -70
rect 700 110 720 140
rect 810 -150 830 -120
<< metal1 >>
rect -245 -375 -215 -345
<< metal2 >>
rect 0 110 930 140
rect 0 -100 930 -70
rect 0 -150 930 -120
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
use check_dummy  U4
timestamp 0
transform 1 0 800 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal2 450 110 480 140 0 D
rlabel metal2 450 -100 480 -70 0 G
rlabel metal2 450 -150 480 -120 0 S
rlabel metal1 -245 -375 -215 -345 0 VSS
<< end >>
