magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797968892
<< nmos >>
tri 40 40 60 60
<< ndiff >>
rect 30 40 40 60
rect 60 40 70 60
<< ptapdiff >>
rect 0 0 100 3
rect 0 7 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< ptapdiffcont >>
rect 0 3 100 7
<< metal1 >>
rect 0 0 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
