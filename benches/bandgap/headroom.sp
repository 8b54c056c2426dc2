* headroom: the voltages of the bandgap's headroom inequality (design review DR8, review 2 N1 and R5), for the
* design note doc/bandgap.md; no row of the specification judges this deck.
*
* What: the bandgap on VDD = {vdd}, VREF unloaded, IPTAT into a diode-connected NMOS bench load (nfet_01v8, 2/1 um),
*   VBIASU and VBIASL open; one .op. Run on the schematic (device names: signoff sim ... --schematic) at the corners
*   and points the note names: ss, sf, fs at -20 C and VDD 1.5 V; every corner at 85 C for the tail.
* Figures, in V:
*   vsg_mirror_v = VDD - V(VBIASU), the mirror row's VSG (MP1a, MP2a, MP3a), simulated (N1: not an assumed 0.75 V);
*   vds_mp1a_v = VDD - V(pa); vds_mp1b_v = V(pa) - V(va); vds_mp3b_v = V(pc) - V(VREF); vbe1_v = V(va);
*   vgs_pair_v = V(va) - V(tail); vds_pair_v = V(VBIASU) - V(tail), the Va-side pair device's VDS, and
*   vdsat_pair_v its saturation voltage (BSIM4 vdsat of one unit); vds_tail_v = V(tail) and vdsat_tail_v
*   (BSIM4 vdsat of one tail unit, amp_tail side B);
*   amp_margin_v = vds_pair_v - vdsat_pair_v: the room left between the amplifier's output, which must sit at
*   VDD - VSG(MP1a), and its lowest level VBE1 - VGS(pair) + VDS,sat(pair) (the inequality
*   VBE1 - VGS(pair) + VDS,sat(pair) + VSG(MP1a) <= VDD, without the paper's level shifter);
*   tail_margin_v = vds_tail_v - vdsat_tail_v; mp1a_margin_v = vds_mp1a_v - |vdsat| of one MP1a unit and
*   mp3b_margin_v = vds_mp3b_v - |vdsat| of one MP3b unit (the lowest-VDS devices of the stack VDD = VDS(MP1a) +
*   VDS(MP1b) + VBE1); vref_mv = V(VREF) in mV (the core must be running: 675..825 mV).
* .nodeset places the inner nodes near the working point, the start-up released (su near 0.1 V): with the
*   start-up in the block a fresh .op without it still found false solutions at a few points (doc/bandgap.md);
*   the operating check judges the point found.
.title bandgap headroom deck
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
let vsg_mirror_v = v(vdd) - v(vbu)
let vds_mp1a_v = v(vdd) - v(xdut.pa)
let vds_mp1b_v = v(xdut.pa) - v(xdut.va)
let vds_mp3b_v = v(xdut.pc) - v(vref)
let vbe1_v = v(xdut.va)
let vgs_pair_v = v(xdut.va) - v(xdut.tail)
let vds_pair_v = v(vbu) - v(xdut.tail)
let vdsat_pair_v = @m.xdut.xamp_pair.xma1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_tail_v = v(xdut.tail)
let vdsat_tail_v = @m.xdut.xamp_tail.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let amp_margin_v = vds_pair_v - vdsat_pair_v
let tail_margin_v = vds_tail_v - vdsat_tail_v
let mp1a_margin_v = vds_mp1a_v - abs(@m.xdut.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mp3b_margin_v = vds_mp3b_v - abs(@m.xdut.xcascode.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vref_mv = v(vref) * 1000
print vsg_mirror_v vds_mp1a_v vds_mp1b_v vds_mp3b_v vbe1_v vgs_pair_v vds_pair_v vdsat_pair_v
print vds_tail_v vdsat_tail_v amp_margin_v tail_margin_v mp1a_margin_v mp3b_margin_v vref_mv
.endc
.end
