* PAMPA channel: the front end, the CSA alone until the shaper and the bias exist

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI csa
.ends frontend
