* PAMPA primitives: mirror ratio error at equal drain voltages, six mirrors
* Each output is held at its reference's drain voltage by a unity VCVS. The design currents
* must equal the parameter sets' (tests/mirror_bench.test compares them).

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
let ratio_err_pct = abs(iout_nmos_mirror_a/(1*iin_nmos_mirror_a) - 1)*100
print ratio_err_pct
print iin_nmos_mirror_b iout_nmos_mirror_b
let ratio_err_pct = abs(iout_nmos_mirror_b/(4*iin_nmos_mirror_b) - 1)*100
print ratio_err_pct
print iin_nmos_mirror_c iout_nmos_mirror_c
let ratio_err_pct = abs(iout_nmos_mirror_c/(2*iin_nmos_mirror_c) - 1)*100
print ratio_err_pct
print iin_pmos_mirror_a iout_pmos_mirror_a
let ratio_err_pct = abs(iout_pmos_mirror_a/(1*iin_pmos_mirror_a) - 1)*100
print ratio_err_pct
print iin_pmos_mirror_b iout_pmos_mirror_b
let ratio_err_pct = abs(iout_pmos_mirror_b/(4*iin_pmos_mirror_b) - 1)*100
print ratio_err_pct
print iin_pmos_mirror_c iout_pmos_mirror_c
let ratio_err_pct = abs(iout_pmos_mirror_c/(2*iin_pmos_mirror_c) - 1)*100
print ratio_err_pct
.endc

.end
