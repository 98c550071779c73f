* Deliberate test bug: a stand-in for the channel whose CSA is dead, as with its fold source removed
* The output is held at 0 V and the fold collector at 50 mV. IN still sits at 0.8 V.

.subckt csa in out vdd vss
Vhold in vss 0.8
Vdead out vss 0
Vfold fold vss 0.05
Vcopy copy vss 0.75
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
