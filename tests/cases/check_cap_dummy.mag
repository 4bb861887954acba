magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect 0 82 300 400
rect 0 20 120 82
rect 182 20 300 82
rect 0 0 300 20
<< via5 >>
rect 120 20 182 82
<< mimcapcontact >>
rect 50 150 250 350
<< metal6 >>
rect 100 82 264 150
rect 100 20 120 82
rect 182 20 264 82
rect 100 0 264 20
<< end >>
