* Deliberate test stand-in for the channel: a linear CSA whose operating point sits at a rail
* As recovery_linear.spice, but the output is clipped to VSS and VDD and its rest lies above VDD,
* so the output sits at VDD. 16 pC pulls the integrator 400 mV down, and the output is back at the
* rail, within 1% of its 350 mV swing, about 2 time constants later instead of 4.6.

.param cf=40p decay=2.106u rest=1.25

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss {cf}
Rrest sum rest {decay/cf}
Vrest rest vss {rest}
Bout out vss V = max(0, min(v(vdd, vss), v(sum, vss)))
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
