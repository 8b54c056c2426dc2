* bandgap mismatch bench: Vref's mismatch split by source, one sample
* It reads device currents by their schematic names, so it runs on the schematic only.
* The gain line repeats the segment counts of designs/bandgap.toml; tests/test_bandgap_block.py holds them equal.
.title bandgap mismatch deck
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
let gain = 2 * 66 * (1 / 24 + 1 / 218)
let vref_mv = v(vref) * 1000
let vos_uv = (v(xdut.va) - v(xdut.vb)) * 1e6
let vos_part_pct = -gain * (v(xdut.va) - v(xdut.vb)) / v(vref) * 100
let i3 = @m.xdut.xcascode.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcascode.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let ib = @m.xdut.xcascode.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]
let mirror_part_pct = (i3 / (2 * ib) - 1) * 100
print vref_mv vos_uv vos_part_pct mirror_part_pct
.endc
.end
