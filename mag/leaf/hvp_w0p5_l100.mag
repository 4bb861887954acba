magic
tech ihp-sg13g2
timestamp 1797800246
<< nwell >>
rect -36 -62 10176 112
<< hvpmos >>
rect 70 0 10070 50
<< hvpdiff >>
rect 26 43 70 50
rect 26 7 33 43
rect 63 7 70 43
rect 26 0 70 7
rect 10070 43 10114 50
rect 10070 7 10077 43
rect 10107 7 10114 43
rect 10070 0 10114 7
<< hvpdiffc >>
rect 33 7 63 43
rect 10077 7 10107 43
<< poly >>
rect 70 50 10070 100
rect 70 -44 10070 0
rect 4970 -74 4990 -44
rect 5150 -74 5170 -44
rect 4970 -81 5170 -74
<< polycont >>
rect 4990 -74 5150 -44
<< metal1 >>
rect 33 43 63 50
rect 33 -90 63 7
rect 10077 43 10107 110
rect 10077 0 10107 7
rect 4985 -74 4990 -44
rect 5150 -74 5155 -44
rect 5055 -90 5085 -74
<< properties >>
string FIXED_BBOX 0 -90 10140 110
<< end >>
