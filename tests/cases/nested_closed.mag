magic
tech ihp-sg13g2
timestamp 1797968892
<< nmos >>
rect 80 80 160 160
<< nemitter >>
rect 520 520 600 600
<< ptapdiff >>
rect 0 0 800 40
rect 0 760 800 800
rect 0 40 40 760
rect 760 40 800 760
rect 400 400 720 440
rect 400 680 720 720
rect 400 440 440 680
rect 680 440 720 680
<< ptapdiffcont >>
rect 12 12 788 28
rect 12 772 788 788
rect 12 28 28 772
rect 772 28 788 772
rect 412 412 708 428
rect 412 692 708 708
rect 412 428 428 692
rect 692 428 708 692
<< labels >>
rlabel metal1 0 0 10 10 0 VSS
port 1 nsew
<< properties >>
string GENERATOR tests/cases/ring_cases.tcl
<< end >>
