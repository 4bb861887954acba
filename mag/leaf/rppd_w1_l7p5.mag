magic
tech ihp-sg13g2
timestamp 1797790597
<< poly >>
rect 45 786 145 800
rect 45 770 52 786
rect 138 770 145 786
rect 45 750 145 770
rect 45 -20 145 0
rect 45 -36 52 -20
rect 138 -36 145 -20
rect 45 -50 145 -36
<< polycont >>
rect 52 770 138 786
rect 52 -36 138 -20
<< ppolyres >>
rect 45 0 145 750
<< metal1 >>
rect 80 791 110 820
rect 47 786 143 791
rect 47 770 52 786
rect 138 770 143 786
rect 47 765 143 770
rect 47 -20 143 -15
rect 47 -36 52 -20
rect 138 -36 143 -20
rect 47 -41 143 -36
rect 80 -70 110 -41
<< properties >>
string FIXED_BBOX 0 -70 190 820
string MASKHINTS_EXTBLOCK 27 -68 163 818
<< end >>
