* bandgap ptat_step bench: IPTAT's answer to a 20 nA step into the PTAT loop
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 method=gear

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc
ISTEP 0 xdut.vy pulse(0 20n 10u 10n 10n 100u 200u)

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
.include $ROOT/benches/bandgap/hand.inc
op
set point = $curplot
.include $ROOT/benches/bandgap/same.inc
let wild = vecmax(path_bad) + walk_bad
set wild_at = "$&wild"
tran 20n 30u 0 50n
meas tran i_before find i(viptat) at=9u
meas tran i_after find i(viptat) at=29u
meas tran i_least min i(viptat) from=10u to=30u
meas tran vref_before find v(vref) at=9u
let wild = $wild_at
* figures: begin
let ok = (vref_before ge 0.675) and (vref_before le 0.825) and (wild lt 0.5)
let step_a = i_before - i_after
let step_safe = ok * step_a + (1 - ok)
let ptat_step_na = ok * step_a * 1e9
let ptat_undershoot_pct = ok * (i_after - i_least) / step_safe * 100 + (1 - ok) * 1e3
* figures: end
print ptat_step_na
print ptat_undershoot_pct
.endc
.end
