magic
tech ihp-sg13g2
<< poly >>
rect 0 0 100 1000
<< end >>
