* Deliberate test stand-in for the channel: a linear CSA of ideal elements
* IN is held at 0.8 V, the charge lands on cf (1.2 pF), which rest_res returns to 0.7 V, and the
* step leaves through one 2 ns pole. The output falls by drift over the 10 ns before the pulse. Fold
* and replica collectors are fixed levels, and bias_gain adds the four bias currents to the replica
* level at 1 V per 50 uA, 10 uA, 100 nA and 2 nA.

.param fold_level=1.0 copy_level=0.75 bias_gain=0 rest_res=10G cf=1.2p drift=0

.subckt csa in out vdd vss ibf ibr ibs ibi
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss {cf}
Rrest sum rest {rest_res}
Vrest rest vss 0.7

Epole drive vss sum vss 1
Rpole drive lag 1k
Cpole lag vss 2p
Vdrift shift vss PWL(0 0 10n {drift})
Eout out vss lag shift 1

Vfold fold vss {fold_level}
Vbf ibf vss 0
Vbr ibr vss 0
Vbs ibs vss 0
Vbi ibi vss 0
Bcopy copy vss V = copy_level + bias_gain*(i(vbf)/50u + i(vbr)/10u + i(vbs)/100n + i(vbi)/2n)
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS IBF IBR IBS IBI csa
.ends
