* PAMPA primitives: mirror ratio under mismatch, six mirrors
* ratio_pct is printed once more for nmos_mirror_a alone, because signoff's statistic takes one
* value a sample. The seed and the mismatch models come from signoff.

VDD vdd 0 {vdd}

* ---- nmos mirrors: current pushed from vdd into the diode-connected reference
Vmi_na vdd ri_na 0
Iref_na ri_na in_na 28u
Ehold_na ho_na 0 in_na 0 1
Vmo_na ho_na out_na 0
Xnmos_mirror_a in_na out_na 0 nmos_mirror_a

Vmi_nb vdd ri_nb 0
Iref_nb ri_nb in_nb 28u
Ehold_nb ho_nb 0 in_nb 0 1
Vmo_nb ho_nb out_nb 0
Xnmos_mirror_b in_nb out_nb 0 nmos_mirror_b

Vmi_nc vdd ri_nc 0
Iref_nc ri_nc in_nc 56u
Ehold_nc ho_nc 0 in_nc 0 1
Vmo_nc ho_nc out_nc 0
Xnmos_mirror_c in_nc out_nc 0 nmos_mirror_c

* ---- pmos mirrors: current pulled from the diode-connected reference to ground
Vmi_pa in_pa ri_pa 0
Iref_pa ri_pa 0 15u
Ehold_pa ho_pa 0 in_pa 0 1
Vmo_pa out_pa ho_pa 0
Xpmos_mirror_a in_pa out_pa vdd pmos_mirror_a

Vmi_pb in_pb ri_pb 0
Iref_pb ri_pb 0 15u
Ehold_pb ho_pb 0 in_pb 0 1
Vmo_pb out_pb ho_pb 0
Xpmos_mirror_b in_pb out_pb vdd pmos_mirror_b

Vmi_pc in_pc ri_pc 0
Iref_pc ri_pc 0 15u
Ehold_pc ho_pc 0 in_pc 0 1
Vmo_pc out_pc ho_pc 0
Xpmos_mirror_c in_pc out_pc vdd pmos_mirror_c

.control
set numdgt = 15
op
* current into the reference / out of the output (n) or the reverse (p), all positive
let iin_nmos_mirror_a  = i(vmi_na)
let iout_nmos_mirror_a = i(vmo_na)
let iin_nmos_mirror_b  = i(vmi_nb)
let iout_nmos_mirror_b = i(vmo_nb)
let iin_nmos_mirror_c  = i(vmi_nc)
let iout_nmos_mirror_c = i(vmo_nc)
let iin_pmos_mirror_a  = i(vmi_pa)
let iout_pmos_mirror_a = i(vmo_pa)
let iin_pmos_mirror_b  = i(vmi_pb)
let iout_pmos_mirror_b = i(vmo_pb)
let iin_pmos_mirror_c  = i(vmi_pc)
let iout_pmos_mirror_c = i(vmo_pc)

print iin_nmos_mirror_a iout_nmos_mirror_a
let ratio_pct_nmos_mirror_a = iout_nmos_mirror_a/(1*iin_nmos_mirror_a)*100
print ratio_pct_nmos_mirror_a
print iin_nmos_mirror_b iout_nmos_mirror_b
let ratio_pct_nmos_mirror_b = iout_nmos_mirror_b/(4*iin_nmos_mirror_b)*100
print ratio_pct_nmos_mirror_b
print iin_nmos_mirror_c iout_nmos_mirror_c
let ratio_pct_nmos_mirror_c = iout_nmos_mirror_c/(2*iin_nmos_mirror_c)*100
print ratio_pct_nmos_mirror_c
print iin_pmos_mirror_a iout_pmos_mirror_a
let ratio_pct_pmos_mirror_a = iout_pmos_mirror_a/(1*iin_pmos_mirror_a)*100
print ratio_pct_pmos_mirror_a
print iin_pmos_mirror_b iout_pmos_mirror_b
let ratio_pct_pmos_mirror_b = iout_pmos_mirror_b/(4*iin_pmos_mirror_b)*100
print ratio_pct_pmos_mirror_b
print iin_pmos_mirror_c iout_pmos_mirror_c
let ratio_pct_pmos_mirror_c = iout_pmos_mirror_c/(2*iin_pmos_mirror_c)*100
print ratio_pct_pmos_mirror_c
* the row's one value a sample: nmos_mirror_a, the widest spread (2+2 fingers of 2u x 1u)
let ratio_pct = ratio_pct_nmos_mirror_a
print ratio_pct
.endc

.end
