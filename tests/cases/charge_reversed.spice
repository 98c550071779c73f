* Deliberate test bug: a stand-in for the channel whose CSA has the wrong sense
* As charge_linear.spice, but the output rises by the charge over 1.2 pF, up to ceiling_drop
* under VDD.

.param ceiling_drop=0

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint vss sum I = i(vhold)
Cf sum vss 1.2p
Rrest sum rest 10G
Vrest rest vss 0.7

Bclip drive vss V = min(v(sum), v(vdd) - ceiling_drop)
Rpole drive lag 1k
Cpole lag vss 2p
Eout out vss lag vss 1

Vfold fold vss 1.0
Vcopy copy vss 0.75
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
