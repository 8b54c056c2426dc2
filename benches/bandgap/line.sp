* line: line regulation and lowest supply of the bandgap (row line_regulation; stretch row lowest_supply)
*
* What: the bandgap, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8, 2/1 um), VBIASU and
*   VBIASL open; a .dc sweep of VDD downward from 1.98 V to 1.00 V in 10 mV steps (99 points). Until the block
*   has its start-up, the sweep can fall into the core's zero-current state at one point and climb out at the next
*   (seen in 20 mV steps at sf, 85 C, 1.76 V, commit af9b29b); the operating check then prints the failing value.
* Points: every corner at -20 / 27 / 85 C (the rows' `at`).
* Figures (architecture section 1):
*   reg_mv_per_v = (max - min of V(VREF) over VDD 1.62..1.98 V) / 0.36 V, in mV/V;
*   vdd_min_v = the lowest VDD of the downward sweep at which V(VREF) is still within 1 % of its value at 1.8 V,
*   for every VDD above it, in V (1.00 V, the sweep's end, where it never leaves the band);
*   also printed: vref_1v8_mv, V(VREF) at 1.8 V in mV.
*   Operating check (design review DR5): unless V(VREF) lies within 675..825 mV at every VDD from 1.62 to
*   1.98 V, the bench prints reg_mv_per_v = 1e3 and vdd_min_v = 10 (both failing).
* .nodeset places the inner nodes near the working point, the start-up released (su near 0.1 V): with the
*   start-up in the block a fresh .op without it still found false solutions at a few points (doc/bandgap.md);
*   the operating check judges the point found.
.title bandgap line bench
* tight tolerances: with ngspice's reltol of 1e-3 the core's solution moves by up to 0.7 mV from point to point
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12
* klu: ngspice's sparse direct solver, for the extracted netlist's 35,000 wiring resistors (signoff/bandgap.toml)
* rshunt: 1 TOhm from every node to ground (0.76 pA at Vref, a millionth of the core's currents), a simulator aid
*   (100 TOhm was too weak at fs, -20 C, 1.98 V): without it a fresh .op at fs,
*   27 C, 1.8 V converged on a false solution with the node vb at -3.6 kV (the design after commit e475af3, 2026-12-25)

VDD vdd 0 1.98
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.tp)=0.15

.control
set num_threads=1
dc VDD 1.98 1.00 -0.01
let vdd_v = v(vdd)
let vr = v(vref)
* figures: begin (tests/test_bandgap_benches.py runs these lines on made-up curves)
let n = length(vr)
let in_line = (vdd_v ge 1.6199) and (vdd_v le 1.9801)
let hi = 0
let lo = 10
let ok = 1
let vref_1v8 = 0
let i = 0
while i < n
  if in_line[i] > 0.5
    if vr[i] > hi
      let hi = vr[i]
    end
    if vr[i] < lo
      let lo = vr[i]
    end
    if (vr[i] < 0.675) or (vr[i] > 0.825)
      let ok = 0
    end
  end
  if abs(vdd_v[i] - 1.8) < 0.001
    let vref_1v8 = vr[i]
  end
  let i = i + 1
end
let vref_ref = ok * vref_1v8 + (1 - ok)
let vdd_low = 10
let inside = ok
let i = 0
while i < n
  if inside > 0.5
    if abs(vr[i] / vref_ref - 1) <= 0.01
      let vdd_low = vdd_v[i]
    else
      let inside = 0
    end
  end
  let i = i + 1
end
let reg_mv_per_v = ok * (hi - lo) / 0.36 * 1000 + (1 - ok) * 1e3
let vdd_min_v = ok * vdd_low + (1 - ok) * 10
let vref_1v8_mv = vref_1v8 * 1000
* figures: end
print reg_mv_per_v
print vdd_min_v
print vref_1v8_mv
.endc
.end
