* Arrays in csa only; shaper has a net w of its own
.subckt moscap_array_t g c w
XU1 c g c w sg13_lv_pmos w=10u l=10u ng=1
.ends

.subckt shaper in out w VSS
R1 in out 10k
C1 out w 1p
.ends shaper

.subckt csa in out vdd VSS vnw
XFB1 out in
+ w moscap_array_t
Rw w vnw 1g
.ends csa

.subckt top in out vdd VSS vnw
Xcsa in mid vdd VSS vnw csa
Xshaper mid out w VSS shaper
.ends top
