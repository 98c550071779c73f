* Deliberate test stand-in for the channel: a linear CSA whose step decays with one time constant
* IN is held at 0.8 V, the charge lands on cf, and the rest resistor returns it to rest (0.7 V)
* with the time constant decay. The output follows the integrator with no pole.

.param cf=40p decay=2.106u rest=0.7

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss {cf}
Rrest sum rest {decay/cf}
Vrest rest vss {rest}
Eout out vss sum vss 1
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
