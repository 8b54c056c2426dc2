* noise: Vref's output noise of the bandgap, 10 Hz to 100 kHz (row noise)
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8, 2/1 um),
*   VBIASU and VBIASL open; `.noise v(vref) vdd dec 20 10 100k` (architecture section 1), the filter inside the
*   block.
* Resistor noise (design review R1): the kit writes res_xhigh_po's body as a voltage-dependent resistor, which
*   ngspice makes a noiseless B-source, so the bench adds each resistor's thermal noise itself: for each resistor
*   k of the block (R1 va-VSS, R2 vb-ve2, R3 vb-VSS, R4A VREF-VBIASL, R4B VBIASL-VSS, R5 vy-ve3; hierarchical names
*   xdut.va reach inside the block) a noise resistor Rn_k from nk to ground and Gn_k, a current source across the
*   resistor's nets of gain 1/R0 = 1 uS on V(nk). With Rn_k = R0^2 / Rk the source gives sqrt(4 k T Rn_k) / R0 =
*   sqrt(4 k T / Rk), the thermal noise current of Rk, at the point's temperature. Rk is measured in the same run:
*   a replica of the block's string (its subcircuit bandgap_res, substrate at ground) with 0.1 V across each
*   resistor gives Rk = 0.1 V / I at the point's corner and temperature; then `alter` sets Rn_k. The replica's own
*   devices are as silent as the block's, so it adds no noise. tests/test_bandgap_noise.py runs one segment
*   through the same generator against sqrt(4kTR).
* Points: every corner, -20 / 27 / 85 C, VDD 1.62 / 1.8 / 1.98 V (the row's `at`).
* Figures: vn_uvrms = onoise_total of the integrated plot x 1e6, in uVrms (10 Hz to 100 kHz); also printed:
*   vn_1khz_nv = the output noise density at 1 kHz in nV/rtHz, and r4_kohm = R4A + R4B in kOhm.
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at the operating point, the bench
*   prints vn_uvrms = 1e6.
* .nodeset places the inner nodes near the working point, the start-up released, as in dc.sp.
.title bandgap noise bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* rshunt: 1 TOhm from every node to ground, the simulator aid of dc.sp; its noise at Vref is under 0.1 nV/rtHz

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

* the replica of the block's string: 0.1 V across each resistor (port order of bandgap_res)
XREP rep_r1 0 rep_r2 0 rep_r3 0 rep_r4a 0 rep_r4b 0 rep_r5 0 0 bandgap_res
VREP_R1 rep_r1 0 0.1
VREP_R2 rep_r2 0 0.1
VREP_R3 rep_r3 0 0.1
VREP_R4A rep_r4a 0 0.1
VREP_R4B rep_r4b 0 0.1
VREP_R5 rep_r5 0 0.1

* the thermal-noise generators, one a resistor (Rn_k set by alter below; 1 MOhm until then)
RN_R1 n_r1 0 1e6
GN_R1 xdut.va 0 n_r1 0 1e-6
RN_R2 n_r2 0 1e6
GN_R2 xdut.vb xdut.ve2 n_r2 0 1e-6
RN_R3 n_r3 0 1e6
GN_R3 xdut.vb 0 n_r3 0 1e-6
RN_R4A n_r4a 0 1e6
GN_R4A vref vbl n_r4a 0 1e-6
RN_R4B n_r4b 0 1e6
GN_R4B vbl 0 n_r4b 0 1e-6
RN_R5 n_r5 0 1e6
GN_R5 xdut.vy xdut.ve3 n_r5 0 1e-6

.control
set num_threads=1
op
let vref_v = v(vref)
let r_r1 = 0.1 / abs(i(vrep_r1))
let r_r2 = 0.1 / abs(i(vrep_r2))
let r_r3 = 0.1 / abs(i(vrep_r3))
let r_r4a = 0.1 / abs(i(vrep_r4a))
let r_r4b = 0.1 / abs(i(vrep_r4b))
let r_r5 = 0.1 / abs(i(vrep_r5))
let rn_r1 = 1e12 / r_r1
let rn_r2 = 1e12 / r_r2
let rn_r3 = 1e12 / r_r3
let rn_r4a = 1e12 / r_r4a
let rn_r4b = 1e12 / r_r4b
let rn_r5 = 1e12 / r_r5
alter rn_r1 = $&rn_r1
alter rn_r2 = $&rn_r2
alter rn_r3 = $&rn_r3
alter rn_r4a = $&rn_r4a
alter rn_r4b = $&rn_r4b
alter rn_r5 = $&rn_r5
let r4_kohm = (r_r4a + r_r4b) / 1e3
set op_plot = $curplot
noise v(vref) vdd dec 20 10 100k
* ngspice leaves two plots: noise1, the spectrum (20 points a decade from 10 Hz: 1 kHz is index 40), and noise2,
* the integrated figures (this run's only noise analysis, so the names are these)
let vref_v = {$op_plot}.vref_v
let r4_kohm = {$op_plot}.r4_kohm
let vn_1khz = noise1.onoise_spectrum[40]
let vn_total = noise2.onoise_total
* figures: begin (tests/test_bandgap_noise.py runs these lines on made-up values)
let ok = (vref_v ge 0.675) and (vref_v le 0.825)
let vn_uvrms = ok * vn_total * 1e6 + (1 - ok) * 1e6
let vn_1khz_nv = ok * vn_1khz * 1e9
* figures: end
print vn_uvrms
print vn_1khz_nv
print r4_kohm
.endc
.end
