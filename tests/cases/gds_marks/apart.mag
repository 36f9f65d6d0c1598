magic
tech ihp-sg13g2
<< ppolyres >>
rect 0 0 100 1000
<< end >>
