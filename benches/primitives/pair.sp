* pair: systematic input offset of the NMOS input pair (row pair_balance; stretch row pair_mismatch)
.title pair_nmos offset bench

VDD vdd 0 {vdd}
* bias both gates near the bandgap's Va = Vb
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
