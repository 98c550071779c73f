* PAMPA primitives: cap_cmim array groups against their unit count times one isolated unit
* Each group has its own instance with 1 V AC on its top plate and its bottom plate's current read
* in a 0 V source. Every top plate sits at vdd and every bottom plate and dum at ground, which the
* linear model does not mind. C = Im(I) / (2 pi f) at 1 MHz, where a 1 pF group has 160 kOhm of
* reactance against a few Ohm of wiring.
* The unit counts and sizes must equal the parameter sets' (tests/cmim_bench.test compares them).

VDD vdd 0 {vdd}

* isolated kit units, one of each set's size
Vtu_a tu_a 0 dc {vdd} ac 1
Vbu_a bu_a 0 0
Xunit_a tu_a bu_a cap_cmim w=6u l=6u
Vtu_b tu_b 0 dc {vdd} ac 1
Vbu_b bu_b 0 0
Xunit_b tu_b bu_b cap_cmim w=10u l=10u
Vtu_c tu_c 0 dc {vdd} ac 1
Vbu_c bu_c 0 0
Xunit_c tu_c bu_c cap_cmim w=7u l=7u

* a: groups of 8 and 8
Vt_a1 t_a1 0 dc {vdd} ac 1
Vb_a1 b_a1 0 0
Xa1 t_a1 b_a1 vdd 0 0 cmim_array_a
Vt_a2 t_a2 0 dc {vdd} ac 1
Vb_a2 b_a2 0 0
Xa2 vdd 0 t_a2 b_a2 0 cmim_array_a

* b: groups of 1 and 8
Vt_b1 t_b1 0 dc {vdd} ac 1
Vb_b1 b_b1 0 0
Xb1 t_b1 b_b1 vdd 0 0 cmim_array_b
Vt_b2 t_b2 0 dc {vdd} ac 1
Vb_b2 b_b2 0 0
Xb2 vdd 0 t_b2 b_b2 0 cmim_array_b

* c: groups of 1, 2, 4 and 1
Vt_c1 t_c1 0 dc {vdd} ac 1
Vb_c1 b_c1 0 0
Xc1 t_c1 b_c1 vdd 0 vdd 0 vdd 0 0 cmim_array_c
Vt_c2 t_c2 0 dc {vdd} ac 1
Vb_c2 b_c2 0 0
Xc2 vdd 0 t_c2 b_c2 vdd 0 vdd 0 0 cmim_array_c
Vt_c3 t_c3 0 dc {vdd} ac 1
Vb_c3 b_c3 0 0
Xc3 vdd 0 vdd 0 t_c3 b_c3 vdd 0 0 cmim_array_c
Vt_c4 t_c4 0 dc {vdd} ac 1
Vb_c4 b_c4 0 0
Xc4 vdd 0 vdd 0 vdd 0 t_c4 b_c4 0 cmim_array_c

.control
set numdgt = 15
set num_threads = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

let unit_pf_a = imag(i(vbu_a)) / omega * 1e12
let unit_pf_b = imag(i(vbu_b)) / omega * 1e12
let unit_pf_c = imag(i(vbu_c)) / omega * 1e12
print unit_pf_a
print unit_pf_b
print unit_pf_c

let cap_pf_a1 = imag(i(vb_a1)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_a1 / (8 * unit_pf_a) - 1)
print cap_pf_a1
print cap_err_pct
let cap_pf_a2 = imag(i(vb_a2)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_a2 / (8 * unit_pf_a) - 1)
print cap_pf_a2
print cap_err_pct

let cap_pf_b1 = imag(i(vb_b1)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_b1 / (1 * unit_pf_b) - 1)
print cap_pf_b1
print cap_err_pct
let cap_pf_b2 = imag(i(vb_b2)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_b2 / (8 * unit_pf_b) - 1)
print cap_pf_b2
print cap_err_pct

let cap_pf_c1 = imag(i(vb_c1)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_c1 / (1 * unit_pf_c) - 1)
print cap_pf_c1
print cap_err_pct
let cap_pf_c2 = imag(i(vb_c2)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_c2 / (2 * unit_pf_c) - 1)
print cap_pf_c2
print cap_err_pct
let cap_pf_c3 = imag(i(vb_c3)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_c3 / (4 * unit_pf_c) - 1)
print cap_pf_c3
print cap_err_pct
let cap_pf_c4 = imag(i(vb_c4)) / omega * 1e12
let cap_err_pct = 100 * abs(cap_pf_c4 / (1 * unit_pf_c) - 1)
print cap_pf_c4
print cap_err_pct
.endc

.end
