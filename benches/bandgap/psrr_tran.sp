* bandgap psrr_tran bench: Vref's ripple from a 10 mV, 1 kHz sine on VDD
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap supply rejection, transient
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 method=gear

VDD vdd 0 sin({vdd} 10m 1k)
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
tran 1u 3m 0 2u
linearize v(vref)
* project Vref onto 1 kHz
let t = time
let w = (t ge 1m)
let s = sin(2 * pi * 1k * t)
let c = cos(2 * pi * 1k * t)
let v_mean = mean(w * v(vref)) / mean(w)
let v_ac = v(vref) - v_mean
let a_s = 2 * mean(w * v_ac * s) / mean(w)
let a_c = 2 * mean(w * v_ac * c) / mean(w)
let amp = sqrt(a_s * a_s + a_c * a_c)
let psrr_tran_db = 20 * log10(10m / amp)
let ripple_uv = amp * 1e6
print psrr_tran_db
print ripple_uv
.endc
.end
