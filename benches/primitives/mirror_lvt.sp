* mirror_lvt: ratio error of the k = 2 common-centroid PMOS mirror drawn with pfet_01v8_lvt units, the cell
* mirror_pmos_cc_lvt (project row mirror_lvt_ratio of signoff/primitives.toml; the same bound as the locked row
* mirror_ratio, which holds the pfet_01v8 cell through benches/primitives/mirror.sp)
*
* What: the output current of branch B (4 units) against k = 2 times the input current of branch A (2 units),
*   with both drains at the same voltage, so that only the layout and the devices, not channel-length
*   modulation, set the ratio.
* Points: each corner of the configuration, at temp -20 / 27 / 85 C and VDD 1.62 / 1.98 V (the row's `at`).
* Bias: as the bandgap's branches, about 1 uA a unit: an ideal 2 uA sink pulls the diode-connected input
*   (DA = G); S and the well NW sit on VDD. A voltage-controlled source holds DB at V(DA), and the 0 V source
*   VSENSE in series reads the output current (the bench may use ideal sources; the cell has none).
* Figure: ratio_err_pct = (Iout / (k Iin) - 1) x 100, in %, signed: the row bounds it from -1 to +1 %; over
*   mismatch samples (`signoff sim ... mirror_lvt --samples 40`) its mean +- 3 sigma is taken about the true mean.
.title mirror_pmos_cc_lvt ratio bench

VDD vdd 0 {vdd}
IIN da 0 2u
X1 da db da vdd vdd mirror_pmos_cc_lvt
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
