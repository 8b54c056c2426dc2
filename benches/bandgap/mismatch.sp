* mismatch: Vref's mismatch split by source, for the sigma table of doc/bandgap.md (design review DR9); no row of
* the specification judges this deck (the stretch row mismatch_sigma is dc.sp's vref_mv over the same samples).
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8, 2/1 um),
*   VBIASU and VBIASL open; one .op a mismatch sample (signoff sim signoff/bandgap.toml mismatch --schematic
*   --corner tt --samples 40: device currents need the schematic's device names).
* Figures, per sample:
*   vref_mv = V(VREF) in mV;
*   vos_uv = V(va) - V(vb) in uV, the amplifier's input offset as the loop holds it;
*   vos_part_pct = -gain x vos / Vref x 100 (%), its share of Vref: with Va = Vb + vos the loop sets
*     I = (Va - vos) / R3 + (dVBE - vos) / R2, so Vref = k I R4 falls by gain x vos, gain = k R4 (1/R2 + 1/R3) for
*     k = 2 and the segment counts R2 24, R3 218, R4 68 (6.29; tests/test_bandgap_block.py holds these counts equal
*     to designs/bandgap.toml);
*   mirror_part_pct = (I(MP3b) / (k I(MP2b)) - 1) x 100 (%), branch 3's current against k times branch b's, from
*     the cascode units' drain currents (the share of the branch-3/branch-b mirror ratio);
*   the rest of Vref's deviation is not printed here: benches/bandgap/mismatch_table.py takes it as the sample's
*     whole deviation from the mean less the two parts above (resistor ratios, PNPs, branch a's ratio).
* .nodeset places the inner nodes near the working point, the start-up released (su near 0.1 V): with the
*   start-up in the block a fresh .op without it still found false solutions at a few points (doc/bandgap.md);
*   the operating check judges the point found.
.title bandgap mismatch deck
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
let gain = 2 * 68 * (1 / 24 + 1 / 218)
let vref_mv = v(vref) * 1000
let vos_uv = (v(xdut.va) - v(xdut.vb)) * 1e6
let vos_part_pct = -gain * (v(xdut.va) - v(xdut.vb)) / v(vref) * 100
let i3 = @m.xdut.xcascode.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcascode.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let ib = @m.xdut.xcascode.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]
let mirror_part_pct = (i3 / (2 * ib) - 1) * 100
print vref_mv vos_uv vos_part_pct mirror_part_pct
.endc
.end
