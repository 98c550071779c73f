* Deliberate test stand-in for the channel: a CSA whose return follows a fixed piecewise shape
* The charge lands on cf and sets the step, which the shape scales: 1 is the full step below
* 0.7 V and a negative value lies above it. The output rises by lead over the first 100 ns, falls
* by depth at 200 ns, comes back at 2 us, overshoots by first at 3 us and by second at 5 us, dips
* again by redip from 7 to 8 us and settles at settle above the baseline from 9 us on. The shape
* is a PWL source, so every corner is a breakpoint and the output is linear between samples.

.param cf=40p lead=0 depth=1 first=0 second=0 redip=0 settle=0

.subckt csa in out vdd vss
Vhold in vss 0.8
Bint sum vss I = i(vhold)
Cf sum vss {cf}
Rrest sum rest 10G
Vrest rest vss 0.7

Vshape shape vss PWL(0 {-lead} 100n {-lead} 200n {depth} 1u {depth} 2u 0 3u {-first} 4u 0
+ 5u {-second} 6u 0 7u {redip} 8u {redip} 9u {-settle})
Bout out vss V = 0.7 - (0.7 - v(sum))*v(shape)
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS csa
Rbf IBF VSS 10k
Rbr IBR VSS 10k
Rbs IBS VSS 1Meg
Rbi IBI VSS 1Meg
.ends
