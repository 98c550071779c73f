* Netlist without array units: PMOS outside any moscap_array_ subcircuit, and an array of NMOS
.subckt moscap_array_n g c w
XU1 c g c w sg13_lv_nmos w=20u l=10u ng=1
.ends

.subckt csa in out vdd vss
XP1 out in vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
.ends

.subckt spare_moscap_array_z g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
.ends
