* pierce_no_gain: the plan's `oscillates` bench on a Pierce amplifier with no gain (doc/design_review.rst, C1)
.title Pierce bench with a zero-gain amplifier

.param w0 = {2 * 3.14159265 * 10e6}
.param esr = 50
.param qx = 50000
.param l1 = {qx * esr / w0}
.param c1 = {1 / (w0 * w0 * l1)}
.param cl = 20p
.param im_large = {0.325 * w0 * cl}
.param im_small = {im_large / 500}
.param im0 = {im_large}

LM xi m1 {l1} ic={im0}
CM m1 m2 {c1}
RM m2 xo {esr}
C0 xi xo 3p
CL1 xi 0 {cl}
CL2 xo 0 {cl}
RB xi xo 10meg

.control
set num_threads=1
tran 2.5n 100u 0 2.5n uic
meas tran a_start pp v(xo) from=0 to=1u
meas tran a_end pp v(xo) from=99u to=100u
set large_start = "$&a_start"
set large_end = "$&a_end"
alterparam im0 = 8.168e-7
reset
tran 2.5n 100u 0 2.5n uic
meas tran a_start pp v(xo) from=0 to=1u
meas tran a_end pp v(xo) from=99u to=100u
let amp_start_vpp = $large_start
let amp_end_vpp = $large_end
let decay_ratio = amp_end_vpp / amp_start_vpp
let small_start_vpp = a_start
let small_end_vpp = a_end
let small_decay_ratio = a_end / a_start
let plan_bench_vpp = amp_end_vpp
let grows = (amp_end_vpp gt amp_start_vpp) and (a_end gt a_start)
let fixed_bench_vpp = grows * amp_end_vpp
print amp_start_vpp amp_end_vpp decay_ratio small_start_vpp small_end_vpp small_decay_ratio
print plan_bench_vpp fixed_bench_vpp
.endc
.end
