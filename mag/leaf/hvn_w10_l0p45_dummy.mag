magic
tech ihp-sg13g2
timestamp 1797800246
<< hvnmos >>
rect 86 0 131 1000
<< hvndiff >>
rect 26 993 86 1000
rect 26 7 33 993
rect 63 7 86 993
rect 26 0 86 7
rect 131 993 191 1000
rect 131 7 154 993
rect 184 7 191 993
rect 131 0 191 7
<< hvndiffc >>
rect 33 7 63 993
rect 154 7 184 993
<< poly >>
rect 86 1000 131 1050
rect 86 -44 131 0
rect 86 -74 93 -44
rect 124 -74 131 -44
rect 86 -81 131 -74
<< polycont >>
rect 93 -74 124 -44
<< metal1 >>
rect 33 993 63 1000
rect 33 -70 63 7
rect 154 993 184 1000
rect 88 -70 93 -44
rect 33 -74 93 -70
rect 124 -70 129 -44
rect 154 -70 184 7
rect 124 -74 184 -70
rect 33 -90 184 -74
<< properties >>
string FIXED_BBOX 0 -90 217 1060
<< end >>
