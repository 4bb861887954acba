magic
tech ihp-sg13g2
timestamp 1797790597
<< metal4 >>
rect 185 121 395 126
rect 185 91 190 121
rect 390 91 395 121
rect 185 86 395 91
<< via4 >>
rect 190 91 390 121
<< metal5 >>
rect 70 121 1590 1670
rect 70 91 190 121
rect 390 91 1590 121
rect 70 30 1590 91
<< mimcapcontact >>
rect 130 210 1530 1610
<< properties >>
string FIXED_BBOX 0 0 1660 1780
<< end >>
