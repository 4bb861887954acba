magic
tech ihp-sg13g2
timestamp 1797790597
<< poly >>
rect 214 4176 264 4240
rect 214 4160 231 4176
rect 247 4160 264 4176
rect 214 4140 264 4160
rect 42 -112 92 -92
rect 42 -128 59 -112
rect 75 -128 92 -112
rect 42 -192 92 -128
<< polycont >>
rect 231 4160 247 4176
rect 59 -128 75 -112
<< ppolyres >>
rect 42 4048 178 4098
rect 42 -92 92 4048
rect 128 0 178 4048
rect 214 0 264 4140
rect 128 -50 264 0
<< metal1 >>
rect 138 4181 168 4260
rect 138 4176 252 4181
rect 138 4160 231 4176
rect 247 4160 252 4176
rect 138 4155 252 4160
rect 54 -112 168 -107
rect 54 -128 59 -112
rect 75 -128 168 -112
rect 54 -133 168 -128
rect 138 -212 168 -133
<< properties >>
string FIXED_BBOX 0 -212 306 4260
string MASKHINTS_EXTBLOCK 0 -210 306 4258
<< end >>
