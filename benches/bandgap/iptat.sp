* iptat: the PTAT current output IPTAT of the bandgap, its value and its temperature dependence (design review
*   DR11; architecture section 2; no row of the specification judges it, the datasheet states it)
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT sunk through a 0 V sense source (VIPTAT) into a
*   diode-connected NMOS bench load (nfet_01v8, 2/1 um), VBIASU and VBIASL open; one .op at 27 C, then one at each
*   temperature from -20 C to 85 C in 5 C steps (22 points), each solved afresh (`option temp`, then op), as in
*   temp.sp.
* Points: those signoff/bandgap.toml gives the bench (every corner, VDD 1.62 / 1.8 / 1.98 V).
* Figures:
*   iptat_ua = I(VIPTAT) at 27 C, in uA;
*   iptat_m20_ua, iptat_85_ua = I(VIPTAT) at -20 C and 85 C, in uA;
*   iptat_tc_ppm = (I(85 C) - I(-20 C)) / (I(27 C) x 105 C) x 1e6, in ppm/C (an ideal PTAT current gives
*     1e6 / 300.15 K = 3332 ppm/C);
*   iptat_ptat_err_pct = (slope x 300.15 K / I(27 C) - 1) x 100, in %, where slope is the least-squares slope of
*     I(VIPTAT) against temperature (an ideal PTAT current gives 0; a current VT / R(T) over a resistor whose value
*     falls with temperature gives more).
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at 27 C and at every point of the
*   sweep, the bench prints iptat_ua = 0, iptat_tc_ppm = 0 and iptat_ptat_err_pct = 1e3.
* .nodeset places the inner nodes near the working point, the start-up released, as in temp.sp.
.title bandgap PTAT current output bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground, the simulator aid of temp.sp (0.76 pA at Vref)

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
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up curves)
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
