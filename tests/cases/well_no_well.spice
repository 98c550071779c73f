* An array instance with its well node left off
.subckt moscap_array_t g c w
XU1 c g c w sg13_lv_pmos w=10u l=10u ng=1
.ends

.subckt csa in out vdd VSS vnw
XFB1 out in moscap_array_t
.ends csa
