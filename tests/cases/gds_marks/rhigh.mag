magic
tech ihp-sg13g2
<< xpolyres >>
rect 0 0 100 1000
<< end >>
