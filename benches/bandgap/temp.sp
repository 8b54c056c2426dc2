* temp: box temperature coefficient of Vref and the dVBE slope of the bandgap (rows tc_box and dvbe_slope)
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8,
*   2/1 um), VBIASU and VBIASL open; one .op at each temperature from -20 C to 85 C in 5 C steps (22 points; the
*   row asks 5 C or finer), each solved afresh (`option temp`, then op): a .dc temp sweep follows its last
*   solution, and with the start-up in the block it left the working point at one jump (fs, 1.98 V, 25 C: a node
*   at -3.6 kV, commit after 62a7868), which the operating check turned into the failing value.
* Points: every corner at VDD 1.62 / 1.8 / 1.98 V (the rows' `at`).
* Figures (architecture section 1):
*   tc_ppm = (max - min of V(VREF)) / (mean of V(VREF) x 105 C) x 1e6, in ppm/C (box method);
*   dvbe_slope_err_pct = |slope / 198.4 uV/K - 1| x 100, in %, where slope is the least-squares slope of
*   V(Q1 emitter) - V(Q2 emitter) (the block's nets va and ve2) against temperature,
*   mean((x - mean x)(y - mean y)) / mean((x - mean x)^2), and 198.4 uV/K = (k_B/q) ln(kN) = 86.17 uV/K x ln 10.
*   Also printed: vref_min_mv, vref_max_mv (mV) and dvbe_slope_uv_k (uV/K).
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at every point of the sweep, and
*   every probed node of the block (VREF, VBIASU, VBIASL, va, vb, ve2, ve3, vy, gp, xp, xm, su) within -0.1 V
*   and VDD + 0.1 V, the bench prints tc_ppm = 1e6 and dvbe_slope_err_pct = 1e3. A fresh .op that lands off the
*   rails (the kit resistor model's false solution: on the extracted netlist at sf, 1.8 V, 70 C, vy at 4.09 V
*   with the PTAT loop's output mirror off and Vref 5 mV low, commit 9a96888) is solved again with gmin at
*   1e-13 S, and if still off the rails as a .dc temp sweep from the point before it (in .ci/run at 0640c47 that
*   sweep alone landed on it again, vy at 4.12 V at sf, 1.8 V, 35 C, where gmin at 1e-13 S found vy 0.659 V);
*   `retried` prints how many second solutions were taken.
* .nodeset places the inner nodes near the working point, the start-up released (su near 0.1 V): with the
*   start-up in the block a fresh .op without it still found false solutions at a few points (doc/bandgap.md);
*   the operating check judges the point found.
.title bandgap temperature bench
* tight tolerances: with ngspice's reltol of 1e-3 the core's solution moves by up to 0.7 mV from point to point
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground (0.76 pA at Vref, a millionth of the core's currents), a simulator aid
*   (100 TOhm was too weak at fs, -20 C, 1.98 V): without it a fresh .op at fs,
*   27 C, 1.8 V converged on a false solution with the node vb at -3.6 kV (the design after commit e475af3, 2026-12-25)

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.76 v(xdut.vb)=0.76 v(xdut.ve2)=0.71 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.76 v(xdut.ve3)=0.71 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
set base = $curplot
let t = vector(22) * 5 - 20
let vr = vector(22)
let dv = vector(22)
let wild = vector(22) * 0
let retried = 0
let i = 0
set prev_c = -20
foreach temp_c -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $temp_c
  op
  set point = $curplot
  setplot $base
  set at = ""
  let w = 0
  foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
    let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
  end
  if w > 0
* a node off the rails (the resistor model's false solution): this point again with gmin at 1e-13 S (ngspice's
* default is 1e-12 S), which takes the solver another way
    option gmin = 1e-13
    op
    option gmin = 1e-12
    set point = $curplot
    setplot $base
    let retried = retried + 1
    let w = 0
    foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
      let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
    end
  end
  if w > 0
    if i > 0
* still off the rails: this point as a .dc temp sweep from the point before it
      dc temp $prev_c $temp_c 5
      set point = $curplot
      setplot $base
      let retried = retried + 1
* the sweep's second point is this temperature
      set at = "[1]"
      let w = 0
      foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
        let w = w + ({$point}.v($nd)$at gt {$point}.v(vdd)$at + 0.1) + ({$point}.v($nd)$at lt -0.1)
      end
    end
  end
  let wild[i] = w gt 0
  let vr[i] = {$point}.v(vref)$at
  let dv[i] = {$point}.v(xdut.va)$at - {$point}.v(xdut.ve2)$at
  set prev_c = $temp_c
  let i = i + 1
end
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up curves)
let ok = (vecmin(vr) ge 0.675) and (vecmax(vr) le 0.825) and (vecmax(wild) lt 0.5)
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
print retried
.endc
.end
