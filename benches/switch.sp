* PAMPA primitives: switch on-resistance at mid-supply and inverter threshold
* The switches see 10 mV across them, centred on vdd/2. The inverter's pull-down and pull-up
* resistances are V/I with the output held at vdd/2, and its threshold is read with in tied to out.
* probe is one bare finger of switch_a at the same bias, for the hand calculation of its resistance.

VDD vdd 0 {vdd}

* nmos switch, gate at vdd
Va_a a_a 0 {vdd/2 + 5m}
Vb_a b_a 0 {vdd/2 - 5m}
Xswitch_a a_a b_a vdd 0 switch_a

* transmission gate, g at vdd and gb at ground
Va_b a_b 0 {vdd/2 + 5m}
Vb_b b_b 0 {vdd/2 - 5m}
Xswitch_b a_b b_b vdd 0 vdd 0 switch_b

* inverter pulling down and pulling up against an output held at vdd/2
Vdown out_down 0 {vdd/2}
Xdown vdd out_down vdd 0 switch_c
Vup out_up 0 {vdd/2}
Xup 0 out_up vdd 0 switch_c

* inverter with its input on its output
Xthreshold vm vm vdd 0 switch_c

Vd_probe d_probe 0 {vdd/2 + 5m}
Vs_probe s_probe 0 {vdd/2 - 5m}
Xprobe d_probe vdd s_probe 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
set numdgt = 15
op
let nswitch_ron_ohm = (v(a_a) - v(b_a)) / (-i(va_a))
let tgate_ron_ohm = (v(a_b) - v(b_b)) / (-i(va_b))
let inverter_rdown_ohm = v(out_down) / (-i(vdown))
let inverter_rup_ohm = (v(vdd) - v(out_up)) / i(vup)
let inverter_vth_v = v(vm)
print nswitch_ron_ohm
print tgate_ron_ohm
print inverter_rdown_ohm
print inverter_rup_ohm
print inverter_vth_v

* mu Cox from the linear-region gm of the probe (gm = mu Cox W/L VDS), and its threshold
let probe_vgs_v = v(vdd) - v(s_probe)
let probe_vth_v = @n.xprobe.nsg13_lv_nmos[vth]
let probe_ucox_a_per_v2 = @n.xprobe.nsg13_lv_nmos[gm] / (v(d_probe) - v(s_probe)) * 0.13 / 2
print probe_vgs_v
print probe_vth_v
print probe_ucox_a_per_v2
.endc

.end
