* pair: systematic input offset of the NMOS input pair (row pair_balance; stretch row pair_mismatch)
*
* What: the differential input voltage at which the two drain currents of pair_nmos are equal, with equal bench
*   loads: 400 kOhm from VDD to each drain, an ideal 1 uA tail sink on the common source S (about 0.5 uA a side,
*   as in the bandgap's amplifier), the substrate SUB on ground. Both gates sit near the bandgap's Va = Vb:
*   GA at 0.75 V + VID/2, GB at 0.75 V - VID/2.
* Points: each corner of the configuration, at temp -20 / 27 / 85 C and VDD 1.62 / 1.98 V (the row's `at`);
*   the stretch row repeats it over 40 fixed-seed mismatch samples at tt.
* Figure: VID is swept from -20 mV to +20 mV in 10 uV steps; offset_mv is the VID, in mV, at which
*   V(DA) = V(DB), i.e. the drain currents balance. Signed: the row bounds it on both sides (-1 to 1 mV).
*   idd_side_ua, the current of side A at balance, in uA, shows the bias.
.title pair_nmos offset bench

VDD vdd 0 {vdd}
VCM cm 0 0.75
EA ga cm vid 0 0.5
EB gb cm vid 0 -0.5
VID vid 0 0
RLA vdd da 400k
RLB vdd db 400k
ITAIL s 0 1u
X1 da db ga gb s 0 pair_nmos

.control
set num_threads=1
dc VID -0.02 0.02 10u
meas dc vid_bal when v(da)=v(db)
let vload = v(vdd) - v(da)
meas dc vload_bal find vload when v(da)=v(db)
let offset_mv = vid_bal * 1000
let idd_side_ua = vload_bal / 400e3 * 1e6
print offset_mv
print idd_side_ua
.endc
.end
