* Deliberate test stand-in for the channel: a linear CSA whose gain halves at 1 uA of leakage
* The DC current into IN is held on a 1 ms low-pass as 1 V per uA, taken off the integrator
* and divides the gain by 1 + that voltage. Otherwise as charge_linear.spice.

.subckt csa in out vdd vss
Vhold in vss 0.8
Bsense sense vss V = i(vhold)*1e6
Rsense sense leak 1Meg
Csense leak vss 1n

Bint sum vss I = i(vhold) - v(leak)*1e-6
Cf sum vss 1.2p
Rrest sum rest 10G
Vrest rest vss 0.7

Bgain drive vss V = 0.7 - (0.7 - v(sum))/(1 + v(leak))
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
