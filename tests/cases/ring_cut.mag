magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797968892
<< nmos >>
rect 320 320 480 480
<< ndiff >>
rect 240 320 320 480
rect 480 320 560 480
<< ptapdiff >>
rect 0 0 800 24
rect 0 56 800 80
rect 0 720 800 800
rect 0 80 80 720
rect 720 80 800 720
<< ptapdiffcont >>
rect 0 24 800 56
rect 24 744 776 776
rect 24 56 56 744
rect 744 56 776 744
<< metal1 >>
rect 0 0 800 80
rect 0 720 800 800
rect 0 80 80 720
rect 720 80 800 720
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
