* No MOS-capacitor array anywhere
.subckt csa in out vdd VSS vnw
Cf out in 1p
Rw w vnw 1g
.ends csa
