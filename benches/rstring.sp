* PAMPA primitives: rppd string tap shares against the drawn shares, three strings
* Each share is a tap's voltage over the string's, a at 0 V and b at vdd. tap_dev_pct keeps the sign.

* a: eight segments, a tap at every joint
Vb_a b_a 0 {vdd}
Xrppd_string_a 0 t1_a t2_a t3_a t4_a t5_a t6_a t7_a b_a 0 rppd_string_a

* b: four segments, a tap at every joint
Vb_b b_b 0 {vdd}
Xrppd_string_b 0 t1_b t2_b t3_b b_b 0 rppd_string_b

* c: six segments, taps after one and three
Vb_c b_c 0 {vdd}
Xrppd_string_c 0 t1_c t2_c b_c 0 rppd_string_c

.control
set numdgt = 15
op

let total_kohm = v(b_a) / (-i(vb_a)) / 1000
print total_kohm
let tap_dev_pct = 100 * (v(t1_a) / v(b_a) / 0.125 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t2_a) / v(b_a) / 0.25 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t3_a) / v(b_a) / 0.375 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t4_a) / v(b_a) / 0.5 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t5_a) / v(b_a) / 0.625 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t6_a) / v(b_a) / 0.75 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t7_a) / v(b_a) / 0.875 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct

let total_kohm = v(b_b) / (-i(vb_b)) / 1000
print total_kohm
let tap_dev_pct = 100 * (v(t1_b) / v(b_b) / 0.25 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t2_b) / v(b_b) / 0.5 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t3_b) / v(b_b) / 0.75 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct

let total_kohm = v(b_c) / (-i(vb_c)) / 1000
print total_kohm
let tap_dev_pct = 100 * (v(t1_c) / v(b_c) / 0.166666666667 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
let tap_dev_pct = 100 * (v(t2_c) / v(b_c) / 0.5 - 1)
print tap_dev_pct
let tap_err_pct = abs(tap_dev_pct)
print tap_err_pct
.endc

.end
