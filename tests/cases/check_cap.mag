magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect 0 0 300 400
<< mimcapcontact >>
rect 50 150 250 350
<< end >>
