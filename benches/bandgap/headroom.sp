* bandgap headroom bench: the voltages of the headroom inequality at one point
* It reads device parameters by their schematic names, so it runs on the schematic only.
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap headroom deck
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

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
