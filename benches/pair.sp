* PAMPA primitives: common-centroid pair offset at equal drain currents, three pairs
* Each side is diode-connected and fed its set's current, so offset_mv is |VGS(A) - VGS(B)|.
* The currents must equal the parameter sets' (tests/pair_bench.test compares them).

VDD vdd 0 {vdd}

* nmos pair: currents pushed from vdd into both drains
Ia_a vdd ga_a 10u
Ib_a vdd gb_a 10u
Xcc_pair_a ga_a ga_a gb_a gb_a 0 0 cc_pair_a

* pmos pairs: currents pulled from both drains to ground
Ia_b ga_b 0 25u
Ib_b gb_b 0 25u
Xcc_pair_b ga_b ga_b gb_b gb_b vdd vdd cc_pair_b

Ia_c ga_c 0 50u
Ib_c gb_c 0 50u
Xcc_pair_c ga_c ga_c gb_c gb_c vdd vdd cc_pair_c

.control
set numdgt = 15
op
print v(ga_a) v(gb_a)
let offset_mv = abs(v(ga_a) - v(gb_a)) * 1000
print offset_mv
print v(ga_b) v(gb_b)
let offset_mv = abs(v(ga_b) - v(gb_b)) * 1000
print offset_mv
print v(ga_c) v(gb_c)
let offset_mv = abs(v(ga_c) - v(gb_c)) * 1000
print offset_mv
.endc

.end
