* Deliberate test bug: a stand-in for the channel whose CSA clips
* As charge_linear.spice, but the integrator's level is held at clip_level and falls below it
* only by clip_slope of the rest. The fold collector rises by half the output's fall.

.param clip_level=0.3 clip_slope=0

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss 1.2p
Rrest sum rest 10G
Vrest rest vss 0.7

Bclip drive vss V = v(sum) >= clip_level ? v(sum) : clip_level - clip_slope*(clip_level - v(sum))
Rpole drive lag 1k
Cpole lag vss 2p
Eout out vss lag vss 1

Bfold fold vss V = 1.0 + 0.5*(0.7 - v(lag))
Vcopy copy vss 0.75
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
