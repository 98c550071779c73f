* Netlist cut off inside an array subcircuit
.subckt moscap_array_x g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
