* Deliberate test bug: a stand-in for the channel whose CSA stops the transient in ngspice
* As charge_linear.spice, but once the output is under abort_level a node is driven by its own
* inverse, which has no solution, so the transient ends in "Timestep too small". At 0.3 V every
* charge past 480 fC stops. The operating point must stay above abort_level, or ngspice hangs.

.param abort_level=0.3 rest_res=10G

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss 1.2p
Rrest sum rest {rest_res}
Vrest rest vss 0.7

Epole drive vss sum vss 1
Rpole drive lag 1k
Cpole lag vss 2p
Eout out vss lag vss 1

Bloop loop vss V = v(lag) < abort_level ? (v(loop) > 0.5 ? 0 : 1) : 0
Rloop loop vss 1k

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
