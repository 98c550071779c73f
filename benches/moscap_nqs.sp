* PAMPA primitives: gate step of one W 20 um, L 10 um MOS-capacitor unit
* benches/moscap_report.tcl puts the corner's models, vdd, temperature, rfmode and overdrive
* after this line. The channel and the well sit at vdd. The gate falls from vdd to
* vdd - (|Vth| + overdrive) in 1 ns, starting at 10 ns, with Vth from a plain probe at zero bias,
* so both models see the same step.

VDD vdd 0 {vdd}
Vc c 0 {vdd}
Vw w 0 {vdd}
Vtarget target 0 0
Voverdrive over 0 {overdrive}
Bgate g 0 V = v(vdd) - v(target) * min(max((time - 10n) / 1n, 0), 1)
Xunit c g c w sg13_lv_pmos w=20u l=10u ng=1 rfmode={rfmode}
Xprobe vdd vdd vdd vdd sg13_lv_pmos w=20u l=10u ng=1

* The ideal gate drive makes trapezoidal integration ring in the channel current, so use gear
.options method=gear

.control
set numdgt = 15
op
let vgs_on_v = abs(@n.xprobe.nsg13_lv_pmos[vth]) + v(over)
print vgs_on_v
alter vtarget dc = op1.vgs_on_v
tran 20p 320n 0 20p
set wr_singlescale
set wr_vecnames
wrdata channel.txt i(vc) v(g)
.endc

.end
