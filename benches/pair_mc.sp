* PAMPA primitives: common-centroid pair offset under mismatch, three pairs
* The offset is signed, V(ga) - V(gb). offset_mv is printed once more for cc_pair_a alone,
* because signoff's statistic takes one value a sample.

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
let offset_mv_cc_pair_a = (v(ga_a) - v(gb_a)) * 1000
let offset_mv_cc_pair_b = (v(ga_b) - v(gb_b)) * 1000
let offset_mv_cc_pair_c = (v(ga_c) - v(gb_c)) * 1000
print offset_mv_cc_pair_a offset_mv_cc_pair_b offset_mv_cc_pair_c
* the row's one value a sample: cc_pair_a, the smallest gate area
let offset_mv = offset_mv_cc_pair_a
print offset_mv
.endc

.end
