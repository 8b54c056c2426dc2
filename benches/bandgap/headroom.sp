* bandgap headroom bench: the voltages of the headroom inequality at one point
* It reads device parameters by their schematic names, so it runs on the schematic only.
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.include $ROOT/benches/bandgap/start.inc

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
.include $ROOT/benches/bandgap/hand.inc
op
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
setplot $point
let wild = vecmax({$walk}.path_bad) + {$walk}.walk_bad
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
print wild
.endc
.end
