magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -40 -50 170 140
<< hvpmos >>
rect 40 0 90 100
<< hvpdiff >>
rect 0 90 40 100
rect 0 10 10 90
rect 30 10 40 90
rect 0 0 40 10
rect 90 90 130 100
rect 90 10 100 90
rect 120 10 130 90
rect 90 0 130 10
<< hvpdiffc >>
rect 10 10 30 90
rect 100 10 120 90
<< poly >>
rect 40 100 90 120
rect 40 -20 90 0
rect 40 -50 50 -20
rect 80 -50 90 -20
rect 40 -60 90 -50
<< polycont >>
rect 50 -50 80 -20
<< metal1 >>
rect 0 140 120 160
rect 0 10 10 140
rect 100 90 120 140
rect 10 -150 30 10
rect 50 -100 80 -50
rect 30 -120 80 -100
<< end >>
