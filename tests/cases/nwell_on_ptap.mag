magic
tech ihp-sg13g2
timestamp 1797968892
<< nwell >>
rect -40 -40 440 440
<< pmos >>
rect 160 160 240 240
<< ptapdiff >>
rect 0 0 400 40
rect 0 360 400 400
rect 0 40 40 360
rect 360 40 400 360
<< ptapdiffcont >>
rect 12 12 388 28
rect 12 372 388 388
rect 12 28 28 372
rect 372 28 388 372
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
