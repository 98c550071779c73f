* The array's subcircuit has no VSS port, so the substrate cannot be reached
.subckt moscap_array_t g c w
XU1 c g c w sg13_lv_pmos w=10u l=10u ng=1
.ends

.subckt csa in out vdd gnd vnw
XFB1 out in w moscap_array_t
Rw w vnw 1g
.ends csa
