* mirror_lvt: ratio error of the k = 2 common-centroid PMOS mirror of pfet_01v8_lvt units (row mirror_lvt_ratio)
.title mirror_pmos_cc_lvt ratio bench

VDD vdd 0 {vdd}
IIN da 0 2u
X1 da db da vdd vdd mirror_pmos_cc_lvt
* hold DB at V(DA), so that channel-length modulation leaves the ratio alone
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
