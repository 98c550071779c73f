* Stand-in channel for the well-junction check: a transconductor CSA around two MOS-capacitor arrays
.subckt moscap_array_a g c w
XU1 c g c w sg13_lv_pmos w=20u l=10u ng=1
XU2 c g c w sg13_lv_pmos w=20u l=10u ng=1
.ends

.subckt moscap_array_b g c w
XU1 c g c w sg13_lv_pmos w=10u l=2u ng=1
XU2 c g c w sg13_lv_pmos w=10u l=2u ng=1
XU3 c g c w sg13_lv_pmos w=10u l=2u ng=1
XU4 c g c w sg13_lv_pmos w=10u l=2u ng=1
.ends

.subckt csa IN CSA VDD VSS RST POR VNW
* inverting transconductor, baseline 0.7 V with IN at 0.75 V
Gm CSA VSS IN REF 4m
Ro CSA BL 100k
Vbl BL VSS 0.7
Vref REF VSS 0.75
Rdc IN REF 100meg

* feedback, wells floating through 1 Gohm
Cf CSA IN 1.2p
Xarray1 CSA IN W1 moscap_array_a
Xarray2 CSA IN
+ W2 moscap_array_b
Rw1 W1 VNW 1g
Rw2 W2 VNW 1g
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS RST POR VNW csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1meg
Rbi IBI VSS 1meg
.ends
