* bandgap dc bench: Vref and supply current at one operating point
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
setplot $walk
let last = path_n - 1
let wild = vecmax(path_bad) + walk_bad
let vref_v = path_vref[last]
let idd_a = path_idd[last]
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825) and (wild lt 0.5)
let vref_mv = ok * vref_v * 1000
let idd_ua = ok * idd_a * 1e6 + (1 - ok) * 1000
* figures: end
print vref_mv
print idd_ua
print wild
.endc
.end
