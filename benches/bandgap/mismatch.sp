* bandgap mismatch bench: Vref's mismatch split by source, one sample
* It reads device currents by their schematic names, so it runs on the schematic only.
* The gain line repeats the segment counts of designs/bandgap.toml; tests/test_bandgap_block.py holds them equal.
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
let gain = 2 * 66 * (1 / 24 + 1 / 218)
let vref_mv = v(vref) * 1000
let vos_uv = (v(xdut.va) - v(xdut.vb)) * 1e6
let vos_part_pct = -gain * (v(xdut.va) - v(xdut.vb)) / v(vref) * 100
let i3 = @m.xdut.xcascode.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcascode.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let ib = @m.xdut.xcascode.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]
let mirror_part_pct = (i3 / (2 * ib) - 1) * 100
print vref_mv vos_uv vos_part_pct mirror_part_pct
print wild
.endc
.end
