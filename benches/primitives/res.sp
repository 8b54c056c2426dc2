* res: ratio of two interdigitated resistors of res_string (row res_ratio)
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
