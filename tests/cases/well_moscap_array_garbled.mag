magic
tech ihp-sg13g2
timestamp 1797985819
<< nwell >>
rect 0 0 1000 600
rect 800 200 1500
<< end >>
