* ptat_step: the PTAT loop's step response (design review DR11; no row judges it): how far IPTAT rings after a
*   current step is forced into the loop's node vy
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT sunk through a 0 V sense source (VIPTAT) into the
*   diode-connected NMOS bench load (nfet_01v8, 2/1 um), VBIASU and VBIASL open; from the operating point, a
*   20 nA current step (10 ns edges) into the block's node xdut.vy at 10 us, held to the end at 30 us; the loop
*   answers by taking 20 nA off its output mirror's branch Y, and IPTAT (branch O) follows.
* Points: those signoff/bandgap.toml gives the bench (every corner, VDD 1.8 V, 27 C).
* Figures: ptat_step_na = I(VIPTAT) just before the step (at 9 us) less its value at 29 us, in nA (20 nA for a
*   1:1 output mirror); ptat_undershoot_pct = (the value at 29 us - the least value after the step) / ptat_step_na
*   x 100, in % (0 for a first-order answer; a loop near its stability edge rings far past the new value).
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at 9 us, the bench prints
*   ptat_step_na = 0 and ptat_undershoot_pct = 1e3.
* .nodeset places the inner nodes near the working point, the start-up released, as in dc.sp.
.title bandgap PTAT loop step bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 method=gear
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground, the simulator aid of dc.sp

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
* figures: begin (tests/test_bandgap_iptat_psrr.py runs these lines on made-up values)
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
