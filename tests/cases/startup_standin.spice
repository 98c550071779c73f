* Deliberate test stand-in for the channel: an ideal CSA whose baseline comes up with one time constant
* The integrator node vc is held at VSS while POR or RST is high and then charges to 0.74 V with
* startup_tau. IN is held at 0.8 V, its charge lands on startup_cf, and the CSA is vc less that
* step, clipped at startup_clip. The wells and vci are bare nodes for the deck's .ic.

.param startup_tau=0.3u startup_cf=1.2p startup_clip=0.3

.subckt csa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Bhold hold VSS V = max(v(rst, VSS), v(por, VSS))
Shold vc VSS hold VSS hold_switch
.model hold_switch sw vt=0.54 vh=0 ron=1m roff=1e12
Vbase base VSS 0.74
Rvc base vc {startup_tau / 1n}
Cvc vc VSS 1n

Vhold IN VSS 0.8
Bint sum VSS I = i(vhold)
Cf sum VSS {startup_cf}
Rrest sum VSS 1G
Bamp CSA VSS V = max(v(vc, VSS) + v(sum, VSS), startup_clip)

Rvci vci VSS 1G
Rmid well_mid VSS 1G
Rlow well_low VSS 1G
Rvnw VNW VSS 1G
Rbf IBF VSS 1k
Rbr IBR VSS 1k
Rbs IBS VSS 1k
Rbi IBI VSS 1k
.ends

.subckt frontend IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI
Xcsa IN CSA VDD VSS RST POR VNW IBF IBR IBS IBI csa
.ends
