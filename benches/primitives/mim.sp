* mim: capacitance of mim_array between its plates against the hand value (row mim_value)
*
* What: CT (top plates) is driven by a 1 V AC source, CB (bottom plates) is held at 0 V through the ammeter VAMM,
*   so only the charge between the plates flows in VAMM (each plate's capacitance to the substrate returns to
*   ground beside it); the extracted netlist, tt.
* Points: tt only (the row's corners): the hand value takes the kit's typical capacitance per area.
* Figure: C = |Im I(VAMM)| / (2 pi f) at f = 100 kHz (the plates' series resistance is negligible there), in fF:
*   c_meas_ff. Hand value c_hand_ff = units x Ca x (w + dw) x (l + dw): the kit's typical capacitance per area
*   Ca (sw_cap_mim_ca, 2.0 fF/um2) and its dw (sw_cap_mim_dw, 0.15 um), from the model parameters of the
*   simulation, times each active unit's drawn w x l (um), summed. c_err_pct = |c_meas_ff / c_hand_ff - 1| x 100,
*   in %. The dummies' plates are both on CB and carry no charge.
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
