* bandgap dc bench: Vref and supply current at one operating point
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap dc bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
set base = $curplot
set probed = ( vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su )
let retried = -1
* solve again with smaller gmin
foreach g 1e-12 1e-13
  let retried = retried + 1
  option gmin = $g
  op
  set point = $curplot
  setplot $base
  let w = 0
  foreach nd $probed
    let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
  end
  if w < 0.5
    break
  end
end
option gmin = 1e-12
let wild = w gt 0
let vref_v = {$point}.v(vref)
let idd_a = -{$point}.i(vdd)
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825) and (wild lt 0.5)
let vref_mv = ok * vref_v * 1000
let idd_ua = ok * idd_a * 1e6 + (1 - ok) * 1000
* figures: end
print vref_mv
print idd_ua
print retried
.endc
.end
