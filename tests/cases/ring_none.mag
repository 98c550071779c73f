magic
tech ihp-sg13g2
timestamp 1797968892
<< nmos >>
rect 160 160 240 240
<< ndiff >>
rect 120 160 160 240
rect 240 160 280 240
<< metal1 >>
rect 0 0 400 40
rect 0 360 400 400
rect 0 40 40 360
rect 360 40 400 360
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
