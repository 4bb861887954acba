magic
tech ihp-sg13g2
timestamp 1797790597
<< hvndiff >>
rect 0 993 44 1000
rect 0 7 7 993
rect 37 7 44 993
rect 0 0 44 7
<< hvndiffc >>
rect 7 7 37 993
<< metal1 >>
rect 7 993 37 1000
rect 7 0 37 7
<< end >>
