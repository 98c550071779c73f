* Deliberate test bug: a stand-in for the channel whose CSA stops the transient in ngspice
* As recovery_linear.spice, but once the output is under abort_level a node is driven by its own
* inverse, which has no solution, so the transient ends in "Timestep too small". The 16 pC step of
* 400 mV passes 0.5 V during the pulse.

.param abort_level=0.5 decay=2.106u

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss 40p
Rrest sum rest {decay/40p}
Vrest rest vss 0.7
Eout out vss sum vss 1

Bloop loop vss V = v(out) < abort_level ? (v(loop) > 0.5 ? 0 : 1) : 0
Rloop loop vss 1k
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
