* mirror: ratio error of the k = 2 common-centroid PMOS mirror (row mirror_ratio of signoff/primitives.limits.toml)
*
* What: the output current of branch B (4 units) against k = 2 times the input current of branch A (2 units),
*   with both drains at the same voltage, so that only the layout and the devices, not channel-length
*   modulation, set the ratio.
* Points: each corner of the configuration, at temp -20 / 27 / 85 C and VDD 1.62 / 1.98 V (the row's `at`).
* Bias: as the bandgap's branches, about 1 uA a unit: an ideal 2 uA sink pulls the diode-connected input
*   (DA = G); S and the well NW sit on VDD. A voltage-controlled source holds DB at V(DA), and the 0 V source
*   VSENSE in series reads the output current (the bench may use ideal sources; the cell has none).
* Figure: ratio_err_pct = (Iout / (k Iin) - 1) x 100, in %, signed: the row bounds it from -1 to +1 %, and the
*   stretch row mirror_mismatch takes mean +- 3 sigma of the signed values (design review N6).
.title mirror_pmos_cc ratio bench

VDD vdd 0 {vdd}
IIN da 0 2u
X1 da db da vdd vdd mirror_pmos_cc
EHOLD dbh 0 da 0 1
VSENSE dbh db 0

.control
set num_threads=1
op
let iin = 2e-6
let iout = -i(vsense)
let ratio_err_pct = (iout / (2 * iin) - 1) * 100
print v(da) v(db)
print ratio_err_pct
let iout_ua = iout * 1e6
print iout_ua
.endc
.end
