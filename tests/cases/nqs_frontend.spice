* Stand-in channel for the non-quasi-static rerun, an ideal transconductor with kit PMOS units in its feedback

.subckt moscap_array_t g c w
XU1 c g c w sg13_lv_pmos w=200u l=10u ng=10
XU2 c g c w sg13_lv_pmos w=200u l=10u ng=10
XU3 c g c w sg13_lv_pmos w=200u l=10u ng=10
.ends

* 20 mS about a rest level of 0.75 V at IN, baseline near 0.7 V
.subckt csa in csa vdd vss
Vrest rest vss 0.75
Vbase base vss 0.7
Gamp csa vss in rest 20m
Rout csa base 50k
Cout csa vss 0.5p
Cfb csa in 0.8p
Xarray csa in well moscap_array_t
Rwell well in 1g
Rin in rest 10meg

* collector levels for the charge bench's probes
Rfold vdd fold 10k
Rfold_low fold vss 10k
Rcopy vdd copy 10k
Rcopy_low copy vss 20k
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1meg
Rbi IBI VSS 1meg
.ends
