magic
tech ihp-sg13g2
timestamp 0
use check_cap_dummy  C0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 400
use check_cap_dummy  C0_1
timestamp 0
transform 1 0 0 0 1 500
box 0 0 300 400
use check_cap_dummy  C0_2
timestamp 0
transform 1 0 0 0 1 1000
box 0 0 300 400
use check_cap_dummy  C1_0
timestamp 0
transform 1 0 400 0 1 0
box 0 0 300 400
use check_cap  C1_1
timestamp 0
transform 1 0 400 0 1 500
box 0 0 300 400
use check_cap_dummy  C1_2
timestamp 0
transform 1 0 400 0 1 1000
box 0 0 300 400
use check_cap_dummy  C2_0
timestamp 0
transform 1 0 800 0 1 0
box 0 0 300 400
use check_cap_dummy  C2_1
timestamp 0
transform 1 0 800 0 1 500
box 0 0 300 400
use check_cap_dummy  C2_2
timestamp 0
transform 1 0 800 0 1 1000
box 0 0 300 400
<< end >>
