* ac: rejection of a VDD ripple at 1 kHz by the bandgap (stretch row psrr_1khz)
*
* What: the bandgap on VDD = {vdd} with 1 V AC on the VDD source, VREF unloaded (the filter inside the block),
*   IPTAT into a diode-connected NMOS bench load (nfet_01v8, 2/1 um), VBIASU and VBIASL open; `.ac dec 20 10 1meg`
*   about the operating point.
* Points: every corner at -20 / 27 / 85 C and VDD 1.62 / 1.98 V (the row's `at`).
* Figure (architecture section 1): psrr_1khz_db = -20 log10 |V(VREF)| at 1 kHz (index 40 of the sweep: 20 points a
*   decade from 10 Hz), in dB, the ripple being 1 V; also printed: psrr_100khz_db at 100 kHz (index 80).
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at the operating point, the bench
*   prints psrr_1khz_db = 0. benches/bandgap/psrr_tran.sp checks the figure at one point with a 10 mV, 1 kHz
*   ripple in a transient (tests/test_bandgap_psrr.py).
* .nodeset places the inner nodes near the working point, the start-up released, as in dc.sp.
.title bandgap supply rejection bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground, the simulator aid of dc.sp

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
let gain_1k = abs(v(vref)[40])
let gain_100k = abs(v(vref)[80])
* figures: begin (tests/test_bandgap_psrr.py runs these lines on made-up values)
let ok = (vref_v ge 0.675) and (vref_v le 0.825)
let psrr_1khz_db = ok * (-20 * log10(gain_1k))
let psrr_100khz_db = ok * (-20 * log10(gain_100k))
* figures: end
print psrr_1khz_db
print psrr_100khz_db
.endc
.end
