magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect -245 -375 -215 -345
use check_finger  xb
timestamp 0
transform 1 0 0 0 1 0
box 0 -150 130 160
<< labels >>
rlabel metal1 -245 -375 -215 -345 0 VSS
<< end >>
