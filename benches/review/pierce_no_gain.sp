* pierce_no_gain: the plan's `oscillates` bench on a Pierce amplifier with no gain (doc/design_review.rst, C1)
*
* What: a 10 MHz crystal, ESR 50 Ohm, Q = 50,000 (L1 = Q ESR / w0, C1 = 1 / (w0^2 L1), C0 = 3 pF), with 20 pF
*   load capacitors on both pins and no amplifier at all: only a 10 MOhm bias resistor across the pins, so the
*   negative resistance is zero. The motional current is preset (inductor initial current, uic) to give
*   0.5 Vpp at the output pin XO, as the plan's bench presets it near its steady amplitude; a second run presets
*   it at small signal (1 mVpp; im0 = im_large / 500, written as a number in the control block).
* Points: ideal elements only, no kit model; one run of 1,000 cycles (100 us) for each preset.
* Figures: amp_start_vpp and amp_end_vpp, peak-to-peak of V(XO) over the first and the last 1 us;
*   decay_ratio = amp_end_vpp / amp_start_vpp (hand value exp(-pi 1000 / 50000) = 0.939);
*   plan_bench_vpp: what the plan's bench prints (the end swing of the 0.5 Vpp run) against its 0.3 V bound;
*   fixed_bench_vpp: what the fixed bench prints, 0 unless the swing grows in both runs.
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
