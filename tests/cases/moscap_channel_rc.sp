* Channel of one W 20 um, L 10 um unit at 1 V of overdrive: end-to-end resistance and gate-to-channel capacitance
* The channel sits at vdd as in benches/moscap_nqs.sp, with 5 mV from source to drain for the resistance.

Vs s 0 {vdd}
Vd d 0 {vdd - 0.005}
Vw w 0 {vdd}
Vg g 0 dc 0 ac 1
Xunit d g s w sg13_lv_pmos w=20u l=10u ng=1
Xprobe s s s s sg13_lv_pmos w=20u l=10u ng=1

.control
set numdgt = 8
op
let vgs_on_v = abs(@n.xprobe.nsg13_lv_pmos[vth]) + 1
print vgs_on_v
alter vg dc = v(s) - op1.vgs_on_v
op
let r_ohm = 0.005 / abs(i(vd))
print r_ohm
alter vd dc = op1.v(s)
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(vs)) + imag(i(vd))) / (2 * pi * 1e6) * 1e12
print c_pf
.endc

.end
