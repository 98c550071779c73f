magic
tech ihp-sg13g2
timestamp 1797985819
<< pmos >>
rect 100 100 700 500
<< metal1 >>
rect 0 0 1800 1000
<< end >>
