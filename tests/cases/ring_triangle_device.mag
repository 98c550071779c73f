magic
tech ihp-sg13g2
timestamp 1797968892
<< nmos >>
rect 40 40 60 60
tri 120 40 130 60 nw
<< ptapdiff >>
rect 0 0 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< ptapdiffcont >>
rect 2 3 8 7
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
