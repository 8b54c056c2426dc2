* mim: capacitance of mim_array between its plates against the hand value (row mim_value)
.title mim_array capacitance bench

* unit: begin (the active units of designs/primitives.toml [mim_array]; tests/test_mim_array.py holds them equal)
.param mim_units = 4 mim_w = 20 mim_l = 20
* unit: end
* hand: begin (tests/test_mim_array.py runs these lines on one unit against a value worked on paper)
.param c_hand_ff = {mim_units * sw_cap_mim_ca * 1e15 * (mim_w + sw_cap_mim_dw * 1e6) * (mim_l + sw_cap_mim_dw * 1e6)}
VHAND hand 0 {c_hand_ff}
RHAND hand 0 1meg
* hand: end
VDRV ct 0 dc 0 ac 1
VAMM cb 0 dc 0
X1 ct cb mim_array

.control
set num_threads=1
op
let c_hand_ff = v(hand)
set c_hand_value = "$&c_hand_ff"
* read C at 100 kHz, where the plates' series resistance is negligible
ac lin 1 100k 100k
* c: begin (tests/test_mim_array.py runs these lines on a made-up capacitor)
let c_meas_ff = abs(imag(i(vamm))) / (2 * pi * 100e3) * 1e15
let c_err_pct = abs(c_meas_ff / $c_hand_value - 1) * 100
let c_hand_ff = $c_hand_value
* c: end
print c_err_pct
print c_meas_ff
print c_hand_ff
.endc
.end
