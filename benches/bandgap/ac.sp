* bandgap ac bench: rejection of a 1 kHz VDD ripple at Vref
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap supply rejection bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
op
let vref_v = v(vref)
set op_plot = $curplot
ac dec 20 10 1meg
let vref_v = {$op_plot}.vref_v
* read 1 kHz and 100 kHz
let gain_1k = abs(v(vref)[40])
let gain_100k = abs(v(vref)[80])
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825)
let psrr_1khz_db = ok * (-20 * log10(gain_1k))
let psrr_100khz_db = ok * (-20 * log10(gain_100k))
* figures: end
print psrr_1khz_db
print psrr_100khz_db
* write the curve for the datasheet
let gain = abs(v(vref))
set wr_vecnames
wrdata curve_psrr.txt gain
.endc
.end
