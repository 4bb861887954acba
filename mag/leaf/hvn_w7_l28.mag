magic
tech ihp-sg13g2
timestamp 1797800246
<< hvnmos >>
rect 70 0 2870 700
<< hvndiff >>
rect 26 693 70 700
rect 26 7 33 693
rect 63 7 70 693
rect 26 0 70 7
rect 2870 693 2914 700
rect 2870 7 2877 693
rect 2907 7 2914 693
rect 2870 0 2914 7
<< hvndiffc >>
rect 33 7 63 693
rect 2877 7 2907 693
<< poly >>
rect 70 700 2870 750
rect 70 -44 2870 0
rect 70 -74 90 -44
rect 2850 -74 2870 -44
rect 70 -81 2870 -74
<< polycont >>
rect 90 -74 2850 -44
<< metal1 >>
rect 33 693 63 700
rect 33 -90 63 7
rect 2877 693 2907 760
rect 2877 0 2907 7
rect 85 -74 90 -44
rect 2850 -74 2855 -44
rect 1455 -90 1485 -74
<< properties >>
string FIXED_BBOX 0 -90 2940 760
<< end >>
