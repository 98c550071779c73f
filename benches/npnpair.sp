* PAMPA primitives: npn13G2 pair VBE difference at equal collector current per emitter, three pairs
* Each side is diode-connected and fed its emitter count times the set's current, so dvbe_mv is |VBE(A) - VBE(B)|.
* The currents must equal the parameter sets' (tests/npn_bench.test compares them).

VDD vdd 0 {vdd}

* a: one emitter a side, 20 uA
Ia_a vdd ca_a 20u
Ib_a vdd cb_a 20u
Xnpn_pair_a ca_a ca_a 0 cb_a cb_a 0 0 npn_pair_a

* b: four emitters a side, 50 uA each
Ia_b vdd ca_b 200u
Ib_b vdd cb_b 200u
Xnpn_pair_b ca_b ca_b 0 cb_b cb_b 0 0 npn_pair_b

* c: one emitter against four, 5 uA each
Ia_c vdd ca_c 5u
Ib_c vdd cb_c 20u
Xnpn_pair_c ca_c ca_c 0 cb_c cb_c 0 0 npn_pair_c

.control
set numdgt = 15
op
print v(ca_a) v(cb_a)
let dvbe_mv = abs(v(ca_a) - v(cb_a)) * 1000
print dvbe_mv
print v(ca_b) v(cb_b)
let dvbe_mv = abs(v(ca_b) - v(cb_b)) * 1000
print dvbe_mv
print v(ca_c) v(cb_c)
let dvbe_mv = abs(v(ca_c) - v(cb_c)) * 1000
print dvbe_mv
.endc

.end
