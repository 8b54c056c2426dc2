* bandgap ptat_step bench: IPTAT's answer to a 20 nA step into the PTAT loop
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap PTAT loop step bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 method=gear

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
ISTEP 0 xdut.vy pulse(0 20n 10u 10n 10n 100u 200u)
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
tran 20n 30u 0 50n
meas tran i_before find i(viptat) at=9u
meas tran i_after find i(viptat) at=29u
meas tran i_least min i(viptat) from=10u to=30u
meas tran vref_before find v(vref) at=9u
* figures: begin
let ok = (vref_before ge 0.675) and (vref_before le 0.825)
let step_a = i_before - i_after
let step_safe = ok * step_a + (1 - ok)
let ptat_step_na = ok * step_a * 1e9
let ptat_undershoot_pct = ok * (i_after - i_least) / step_safe * 100 + (1 - ok) * 1e3
* figures: end
print ptat_step_na
print ptat_undershoot_pct
.endc
.end
