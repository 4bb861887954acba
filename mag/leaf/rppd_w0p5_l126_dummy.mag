magic
tech ihp-sg13g2
timestamp 1797790597
<< poly >>
rect 42 4134 92 4198
rect 42 4118 59 4134
rect 75 4118 92 4134
rect 42 4098 92 4118
rect 42 -112 92 -92
rect 42 -128 59 -112
rect 75 -128 92 -112
rect 42 -192 92 -128
rect 214 4176 264 4240
rect 214 4160 231 4176
rect 247 4160 264 4176
rect 214 4140 264 4160
rect 214 -70 264 -50
rect 214 -86 231 -70
rect 247 -86 264 -70
rect 214 -150 264 -86
<< polycont >>
rect 59 4118 75 4134
rect 59 -128 75 -112
rect 231 4160 247 4176
rect 231 -86 247 -70
<< ppolyres >>
rect 42 -92 92 4098
rect 214 -50 264 4140
<< metal1 >>
rect 138 4176 252 4181
rect 138 4160 231 4176
rect 247 4160 252 4176
rect 138 4155 252 4160
rect 138 4139 168 4155
rect 54 4134 168 4139
rect 54 4118 59 4134
rect 75 4118 168 4134
rect 54 4113 168 4118
rect 138 -65 168 4113
rect 138 -70 252 -65
rect 138 -86 231 -70
rect 247 -86 252 -70
rect 138 -91 252 -86
rect 138 -107 168 -91
rect 54 -112 168 -107
rect 54 -128 59 -112
rect 75 -128 168 -112
rect 54 -133 168 -128
rect 138 -212 168 -133
<< properties >>
string FIXED_BBOX 0 -212 306 4260
string MASKHINTS_EXTBLOCK 0 -210 306 4258
<< end >>
