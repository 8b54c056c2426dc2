* temp: box temperature coefficient of Vref and the dVBE slope of the bandgap (rows tc_box and dvbe_slope)
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8,
*   2/1 um), VBIASU and VBIASL open; a .dc temp sweep from -20 C to 85 C in 5 C steps (22 points; the row asks 5 C or finer:
*   1 C steps move tc_ppm by under 0.001 ppm/C at ff, 1.62 V and take 23 s a run against 4 s). The B-source
*   BTEMP reads the simulator's own temperature at each point (V(tc) = temper).
* Points: every corner at VDD 1.62 / 1.8 / 1.98 V (the rows' `at`).
* Figures (architecture section 1):
*   tc_ppm = (max - min of V(VREF)) / (mean of V(VREF) x 105 C) x 1e6, in ppm/C (box method);
*   dvbe_slope_err_pct = |slope / 198.4 uV/K - 1| x 100, in %, where slope is the least-squares slope of
*   V(Q1 emitter) - V(Q2 emitter) (the block's nets va and ve2) against temperature,
*   mean((x - mean x)(y - mean y)) / mean((x - mean x)^2), and 198.4 uV/K = (k_B/q) ln(kN) = 86.17 uV/K x ln 10.
*   Also printed: vref_min_mv, vref_max_mv (mV) and dvbe_slope_uv_k (uV/K).
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at every point of the sweep, the
*   bench prints tc_ppm = 1e6 and dvbe_slope_err_pct = 1e3.
* Until the block has its start-up, .nodeset places the core's inner nodes near their working point at the
*   sweep's first point (-20 C); the sweep follows the solution from there, and the operating check judges it.
.title bandgap temperature bench
* tight tolerances: with ngspice's reltol of 1e-3 the core's solution moves by up to 0.7 mV from point to point
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
BTEMP tc 0 V = temper
RTEMP tc 0 1meg
.nodeset v(xdut.va)=0.76 v(xdut.vb)=0.76 v(xdut.ve2)=0.71 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}

.control
set num_threads=1
dc temp -20 85 5
let t = v(tc)
let vr = v(vref)
let dv = v(xdut.va) - v(xdut.ve2)
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up curves)
let ok = (vecmin(vr) ge 0.675) and (vecmax(vr) le 0.825)
let tc_box = (vecmax(vr) - vecmin(vr)) / ((ok * mean(vr) + (1 - ok)) * 105) * 1e6
let dt = t - mean(t)
let slope = mean(dt * (dv - mean(dv))) / mean(dt * dt)
let slope_err = abs(slope / (8.617333e-5 * ln(10)) - 1) * 100
let tc_ppm = ok * tc_box + (1 - ok) * 1e6
let dvbe_slope_err_pct = ok * slope_err + (1 - ok) * 1e3
let dvbe_slope_uv_k = slope * 1e6
let vref_min_mv = vecmin(vr) * 1000
let vref_max_mv = vecmax(vr) * 1000
* figures: end
print tc_ppm
print dvbe_slope_err_pct
print dvbe_slope_uv_k
print vref_min_mv
print vref_max_mv
.endc
.end
