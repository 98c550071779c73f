magic
tech ihp-sg13g2
timestamp 1797968892
<< nmos >>
rect 20 20 40 40
<< nemitter >>
rect 130 130 150 150
<< ptapdiff >>
rect 100 100 180 110
rect 100 170 180 180
rect 100 110 110 170
rect 170 110 180 170
rect 0 0 200 10
rect 0 190 200 200
rect 0 10 10 100
rect 0 101 10 190
rect 190 10 200 190
<< ptapdiffcont >>
rect 2 3 8 7
rect 102 103 108 107
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
