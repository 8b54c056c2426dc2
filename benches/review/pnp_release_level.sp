* pnp_release_level: Q1's current when the start-up lets go at half of Va (doc/design_review.rst, C2)
* The kit's library path is written in by the test that runs this deck (tests/test_review_cases.py).
.title Q1 current at the start-up release level, -20 C
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp -20

VE e 0 0.78
XQ1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
dc VE 0.30 0.85 0.005
let ie = -i(ve)
meas dc ie_settled find ie at=0.78
meas dc ie_release find ie at=0.39
meas dc vbe_1ua find v(e) when ie=1e-6
let ie_settled_ua = ie_settled * 1e6
let ie_release_ua = ie_release * 1e6
let current_ratio = ie_release / ie_settled
let vbe_1ua_mv = vbe_1ua * 1000
print ie_settled_ua ie_release_ua current_ratio vbe_1ua_mv
.endc
.end
