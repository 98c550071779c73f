* Netlist for the rfmode rewrite: two arrays, a PMOS outside them, and a name that only contains moscap_array_
.subckt moscap_array_x g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
XU2 c g c w
+ sg13_lv_pmos
* a comment inside the continuation
+ w=20u l=10u ng=1
XU3 c g c w sg13_lv_pmos w={2*10u} l=10u ng=1 rfmode=0
XC1 c g cap_cmim w=5u l=5u
XN1 c g c 0 sg13_lv_nmos w=1u l=1u ng=1
.ends

.SUBCKT MOSCAP_ARRAY_Y g c w
XU1 c g c w SG13_LV_PMOS w = 4u l = 1u ng = 1 $ one short unit
.ENDS

.subckt csa in out vdd vss w
XP1 out in vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
Xarray out in w moscap_array_x
Xshort out in w moscap_array_y
.ends

.subckt spare_moscap_array_z g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
.ends

XTOP a b c d sg13_lv_pmos w=1u l=1u ng=1
