magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797968892
<< nmos >>
rect 150 150 250 250
<< ptapdiff >>
rect -120 -120 520 -76
rect -120 476 520 520
rect -120 -76 -76 476
rect 476 -76 520 476
rect -44 -44 444 0
rect -44 400 444 444
rect -44 0 0 400
rect 400 0 444 400
rect 444 -44 476 444
rect 444 444 476 476
<< ptapdiffcont >>
rect -76 -76 476 -44
rect -76 444 476 476
rect -76 -44 -44 444
rect 444 -44 476 166
rect 444 235 476 444
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
