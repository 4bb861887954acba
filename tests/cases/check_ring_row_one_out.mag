magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect -260 -360 830 -345
rect -260 -315 830 -300
rect -260 -345 -245 -315
rect 815 -345 830 -315
rect -260 300 830 315
rect -260 345 830 360
rect -260 315 -245 345
rect 815 315 830 345
rect -260 -300 -245 300
rect -215 -300 -200 300
rect 770 -300 785 300
rect 815 -300 830 300
<< hvpsubdiffcont >>
rect -245 -345 815 -315
rect -245 315 815 345
rect -245 -300 -215 300
rect 785 -300 815 300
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
rect 1010 -150 1030 -120
<< metal1 >>
rect -245 -375 -215 -345
<< metal2 >>
rect 0 110 1130 140
rect 0 -100 1130 -70
rect 0 -150 1130 -120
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
transform 1 0 1000 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal2 450 110 480 140 0 D
rlabel metal2 450 -100 480 -70 0 G
rlabel metal2 450 -150 480 -120 0 S
rlabel metal1 -245 -375 -215 -345 0 VSS
<< end >>
