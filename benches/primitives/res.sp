* res: ratio of two interdigitated resistors of res_string (row res_ratio)
*
* What: R3 against R1 of res_string, whose drawn ratio is 2 (8 segments against 4, as R3 = k R1 with k = 2 in
*   the bandgap). An ideal 1 uA is forced into R1_1 and into R3_1; R1_2, R3_2 and the substrate SUB are on
*   ground, so each resistor carries the bandgap's branch current and its far end sits at 0 V as the bandgap's
*   do (their top ends near 0.12 V and 0.24 V here).
* Points: each corner of the configuration, at temp -20 / 27 / 85 C (the row's `at`); the extracted netlist.
* Figure: R = V(<R>_1) / 1 uA by .op; ratio_err_pct = |(R3 / R1) / 2 - 1| x 100, in %. r1_kohm and r3_kohm
*   (kOhm) and r_segment_kohm = R3 / 8 (one segment with its two heads, kOhm) are printed too.
.title res_string ratio bench

IR1 0 r1 1u
IR3 0 r3 1u
X1 r1 0 r3 0 0 res_string

.control
set num_threads=1
op
* ratio: begin (tests/test_res_string.py runs these lines on made-up resistors)
let drawn_ratio = 2
let r1_kohm = v(r1) / 1u / 1000
let r3_kohm = v(r3) / 1u / 1000
let ratio_err_pct = abs((r3_kohm / r1_kohm) / drawn_ratio - 1) * 100
let r_segment_kohm = r3_kohm / 8
* ratio: end
print ratio_err_pct
print r1_kohm
print r3_kohm
print r_segment_kohm
.endc
.end
