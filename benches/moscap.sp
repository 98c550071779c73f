* PAMPA primitives: MOS-capacitor arrays, gate capacitance on and off, and gate to well off
* The channel (c) and the well (w) sit at vdd. Off is zero gate-source voltage. On is
* |VGS| = |Vth| + 1 V, with Vth the PSP threshold of a probe, one bare unit at zero bias.
* The capacitances are the AC currents into the DC sources of c and w over 2 pi f.

VDD vdd 0 {vdd}

* a: W 20 um, L 10 um, 2 units
Vg_a g_a 0 dc {vdd} ac 1
Vc_a c_a 0 {vdd}
Vw_a w_a 0 {vdd}
Xmoscap_array_a g_a c_a w_a moscap_array_a
Xprobe_a vdd vdd vdd vdd sg13_lv_pmos w=20u l=10u ng=1

* b: W 10 um, L 2 um, 4 units
Vg_b g_b 0 dc {vdd} ac 1
Vc_b c_b 0 {vdd}
Vw_b w_b 0 {vdd}
Xmoscap_array_b g_b c_b w_b moscap_array_b
Xprobe_b vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* c: W 4 um, L 1 um, 4 units
Vg_c g_c 0 dc {vdd} ac 1
Vc_c c_c 0 {vdd}
Vw_c w_c 0 {vdd}
Xmoscap_array_c g_c c_c w_c moscap_array_c
Xprobe_c vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1

.control
set numdgt = 15
op
let vth_v_a = abs(@n.xprobe_a.nsg13_lv_pmos[vth])
let vth_v_b = abs(@n.xprobe_b.nsg13_lv_pmos[vth])
let vth_v_c = abs(@n.xprobe_c.nsg13_lv_pmos[vth])
let vgs_on_v_a = vth_v_a + 1
let vgs_on_v_b = vth_v_b + 1
let vgs_on_v_c = vth_v_c + 1
let gate_on_a = v(vdd) - vgs_on_v_a
let gate_on_b = v(vdd) - vgs_on_v_b
let gate_on_c = v(vdd) - vgs_on_v_c

* off: every gate at vdd
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cgc_off_ff_a = imag(i(vc_a)) * scale
let cgc_off_ff_b = imag(i(vc_b)) * scale
let cgc_off_ff_c = imag(i(vc_c)) * scale
let cgw_off_ff_a = imag(i(vw_a)) * scale
let cgw_off_ff_b = imag(i(vw_b)) * scale
let cgw_off_ff_c = imag(i(vw_c)) * scale

* on: each gate 1 V past its own threshold
alter vg_a dc = op1.gate_on_a
alter vg_b dc = op1.gate_on_b
alter vg_c dc = op1.gate_on_c
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cgc_on_ff_a = imag(i(vc_a)) * scale
let cgc_on_ff_b = imag(i(vc_b)) * scale
let cgc_on_ff_c = imag(i(vc_c)) * scale
let cgw_on_ff_a = imag(i(vw_a)) * scale
let cgw_on_ff_b = imag(i(vw_b)) * scale
let cgw_on_ff_c = imag(i(vw_c)) * scale

* a
let vth_v_a = op1.vth_v_a
let vgs_on_v_a = op1.vgs_on_v_a
let cgc_off_ff_a = ac1.cgc_off_ff_a
let cgw_off_ff_a = ac1.cgw_off_ff_a
print vth_v_a vgs_on_v_a
print cgc_off_ff_a cgw_off_ff_a cgc_on_ff_a cgw_on_ff_a
let on_off_ratio = cgc_on_ff_a / cgc_off_ff_a
let gate_well_ff_per_um2 = cgw_off_ff_a / (20 * 10 * 2)
print on_off_ratio
print gate_well_ff_per_um2

* b
let vth_v_b = op1.vth_v_b
let vgs_on_v_b = op1.vgs_on_v_b
let cgc_off_ff_b = ac1.cgc_off_ff_b
let cgw_off_ff_b = ac1.cgw_off_ff_b
print vth_v_b vgs_on_v_b
print cgc_off_ff_b cgw_off_ff_b cgc_on_ff_b cgw_on_ff_b
let on_off_ratio = cgc_on_ff_b / cgc_off_ff_b
let gate_well_ff_per_um2 = cgw_off_ff_b / (10 * 2 * 4)
print on_off_ratio
print gate_well_ff_per_um2

* c
let vth_v_c = op1.vth_v_c
let vgs_on_v_c = op1.vgs_on_v_c
let cgc_off_ff_c = ac1.cgc_off_ff_c
let cgw_off_ff_c = ac1.cgw_off_ff_c
print vth_v_c vgs_on_v_c
print cgc_off_ff_c cgw_off_ff_c cgc_on_ff_c cgw_on_ff_c
let on_off_ratio = cgc_on_ff_c / cgc_off_ff_c
let gate_well_ff_per_um2 = cgw_off_ff_c / (4 * 1 * 4)
print on_off_ratio
print gate_well_ff_per_um2
.endc

.end
