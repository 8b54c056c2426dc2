* bandgap ac bench: rejection of a 1 kHz VDD ripple at Vref
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 keepopinfo

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
.include $ROOT/benches/bandgap/hand.inc

* keep the operating point of the ac run
ac dec 20 10 1meg
set acplot = $curplot
setplot previous
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
let wild = vecmax(path_bad) + walk_bad
let vref_v = {$point}.v(vref)
* read 1 kHz and 100 kHz
let gain_1k = abs({$acplot}.v(vref)[40])
let gain_100k = abs({$acplot}.v(vref)[80])
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825) and (wild lt 0.5)
let psrr_1khz_db = ok * (-20 * log10(gain_1k))
let psrr_100khz_db = ok * (-20 * log10(gain_100k))
* figures: end
print psrr_1khz_db
print psrr_100khz_db
print wild

* write the curve for the datasheet
setplot $acplot
let gain = abs(v(vref))
set wr_vecnames
wrdata curve_psrr.txt gain
.endc
.end
