* bandgap iptat bench: IPTAT and its temperature dependence
* Each temperature is a fresh .op, as in temp.sp.
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap PTAT current output bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.76 v(xdut.vb)=0.76 v(xdut.ve2)=0.71 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.76 v(xdut.ve3)=0.71 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
set base = $curplot
option temp = 27
op
set point = $curplot
setplot $base
let vr27 = {$point}.v(vref)
let i27 = {$point}.i(viptat)
let t = vector(22) * 5 - 20
let vr = vector(22)
let ip = vector(22)
let i = 0
foreach temp_c -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $temp_c
  op
  set point = $curplot
  setplot $base
  let vr[i] = {$point}.v(vref)
  let ip[i] = {$point}.i(viptat)
  let i = i + 1
end
* figures: begin
let ok = (vecmin(vr) ge 0.675) and (vecmax(vr) le 0.825) and (vr27 ge 0.675) and (vr27 le 0.825)
let i27_safe = ok * i27 + (1 - ok)
let dt = t - mean(t)
let slope = mean(dt * (ip - mean(ip))) / mean(dt * dt)
let iptat_ua = ok * i27 * 1e6
let iptat_m20_ua = ok * ip[0] * 1e6
let iptat_85_ua = ok * ip[21] * 1e6
let iptat_tc_ppm = ok * (ip[21] - ip[0]) / (i27_safe * 105) * 1e6
let iptat_ptat_err_pct = ok * (slope * 300.15 / i27_safe - 1) * 100 + (1 - ok) * 1e3
* figures: end
print iptat_ua
print iptat_m20_ua
print iptat_85_ua
print iptat_tc_ppm
print iptat_ptat_err_pct
.endc
.end
