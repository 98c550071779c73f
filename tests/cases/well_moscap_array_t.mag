magic
tech ihp-sg13g2
timestamp 1797985819
<< nwell >>
rect 0 0 1000 600
rect 800 200 1500 1000
rect 1500 200 1800 500
<< pmos >>
rect 100 100 700 500
<< metal1 >>
rect 0 0 1800 1000
<< labels >>
rlabel metal1 0 0 20 20 0 g
port 1 nsew
<< end >>
