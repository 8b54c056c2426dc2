* dc: Vref and supply current of the bandgap (rows vref_typical and supply_current; stretch row mismatch_sigma)
*
* What: the bandgap (ports VDD VSS VREF IPTAT VBIASU VBIASL) on VDD = {vdd}, VREF unloaded, IPTAT sunk into a
*   diode-connected NMOS bench load (nfet_01v8, 2/1 um), the test ports VBIASU and VBIASL left open as in use.
* Points: vref_typical at tt, 27 C, VDD 1.62 / 1.8 / 1.98 V; supply_current at every corner, -20 / 27 / 85 C and
*   VDD 1.62 / 1.8 / 1.98 V; mismatch_sigma over 40 fixed-seed samples at tt (500 by make mc).
* Figures: one .op. vref_mv = V(VREF) in mV; idd_ua = the current out of the VDD source in uA (the block's whole
*   draw, IPTAT's included). Operating check (architecture section 1, design review DR5): unless V(VREF) lies
*   within 675..825 mV, the bench prints the failing values vref_mv = 0 and idd_ua = 1e3.
* .nodeset places the inner nodes near the working point, the start-up released (su near 0.1 V): with the
*   start-up in the block a fresh .op without it still found false solutions at a few points (doc/bandgap.md);
*   the operating check judges the point found.
.title bandgap dc bench
* tight tolerances: with ngspice's reltol of 1e-3 the core's solution moves by up to 0.7 mV from point to point
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground (0.76 pA at Vref, a millionth of the core's currents), a simulator aid
*   (100 TOhm was too weak at fs, -20 C, 1.98 V): without it a fresh .op at fs,
*   27 C, 1.8 V converged on a false solution with the node vb at -3.6 kV (the design after commit e475af3, 2026-12-25)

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
op
let vref_v = v(vref)
let idd_a = -i(vdd)
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up values)
let ok = (vref_v ge 0.675) and (vref_v le 0.825)
let vref_mv = ok * vref_v * 1000
let idd_ua = ok * idd_a * 1e6 + (1 - ok) * 1000
* figures: end
print vref_mv
print idd_ua
.endc
.end
