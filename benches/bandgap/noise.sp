* bandgap noise bench: Vref's output noise from 10 Hz to 100 kHz
* The kit's resistors are noiseless in ngspice, so the bench adds their thermal noise.
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 keepopinfo

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

* measure the string's resistors
XREP rep_r1 0 rep_r2 0 rep_r3 0 rep_r4a 0 rep_r4b 0 rep_r5 0 0 bandgap_res
VREP_R1 rep_r1 0 0.1
VREP_R2 rep_r2 0 0.1
VREP_R3 rep_r3 0 0.1
VREP_R4A rep_r4a 0 0.1
VREP_R4B rep_r4b 0 0.1
VREP_R5 rep_r5 0 0.1

* add the resistors' thermal noise
RN_R1 n_r1 0 1e6
GN_R1 xdut.va 0 n_r1 0 1e-6
RN_R2 n_r2 0 1e6
GN_R2 xdut.vb xdut.ve2 n_r2 0 1e-6
RN_R3 n_r3 0 1e6
GN_R3 xdut.vb 0 n_r3 0 1e-6
RN_R4A n_r4a 0 1e6
GN_R4A vref vbl n_r4a 0 1e-6
RN_R4B n_r4b 0 1e6
GN_R4B vbl 0 n_r4b 0 1e-6
RN_R5 n_r5 0 1e6
GN_R5 xdut.vy xdut.ve3 n_r5 0 1e-6

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
.include $ROOT/benches/bandgap/hand.inc
op
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
let r_r1 = 0.1 / abs({$point}.i(vrep_r1))
let r_r2 = 0.1 / abs({$point}.i(vrep_r2))
let r_r3 = 0.1 / abs({$point}.i(vrep_r3))
let r_r4a = 0.1 / abs({$point}.i(vrep_r4a))
let r_r4b = 0.1 / abs({$point}.i(vrep_r4b))
let r_r5 = 0.1 / abs({$point}.i(vrep_r5))
let rn_r1 = 1e12 / r_r1
let rn_r2 = 1e12 / r_r2
let rn_r3 = 1e12 / r_r3
let rn_r4a = 1e12 / r_r4a
let rn_r4b = 1e12 / r_r4b
let rn_r5 = 1e12 / r_r5
alter rn_r1 = $&rn_r1
alter rn_r2 = $&rn_r2
alter rn_r3 = $&rn_r3
alter rn_r4a = $&rn_r4a
alter rn_r4b = $&rn_r4b
alter rn_r5 = $&rn_r5
let r4_kohm = (r_r4a + r_r4b) / 1e3
destroy $point

* solve without KLU, which ngspice refuses for .noise
option sparse
noise v(vref) vdd dec 10 10 100k
set integ = $curplot
setplot previous
set spec = $curplot
setplot previous
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
let wild = vecmax(path_bad) + walk_bad
let vref_v = {$point}.v(vref)
* read 1 kHz, index 20 at dec 10
let vn_1khz = {$spec}.onoise_spectrum[20]
let vn_total = {$integ}.onoise_total
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825) and (wild lt 0.5)
let vn_uvrms = ok * vn_total * 1e6 + (1 - ok) * 1e6
let vn_1khz_nv = ok * vn_1khz * 1e9
* figures: end
print vn_uvrms
print vn_1khz_nv
* read 10 Hz and 100 kHz, indices 0 and 40
let vn_10hz_nv = ok * {$spec}.onoise_spectrum[0] * 1e9
let vn_100khz_nv = ok * {$spec}.onoise_spectrum[40] * 1e9
print vn_10hz_nv
print vn_100khz_nv
print r4_kohm
print wild

* write the curve for the datasheet
setplot $spec
set wr_vecnames
wrdata curve_noise.txt onoise_spectrum
.endc
.end
