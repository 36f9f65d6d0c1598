magic
tech ihp-sg13g2
<< ppolyres >>
rect 0 0 100 1000
<< xpolyres >>
rect 200 0 300 1000
<< end >>
