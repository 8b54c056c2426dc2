* bandgap zout bench: Vref's output impedance and its filter pole
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 dc {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
IIN 0 vref dc 0 ac 1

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
let vref_v = v(vref)
let vbu_v = v(vbu)
let vbl_v = v(vbl)
set op_plot = $curplot
ac dec 20 10 10meg
let vref_v = {$op_plot}.vref_v
let vbu_v = {$op_plot}.vbu_v
let vbl_v = {$op_plot}.vbl_v
let wild = {$op_plot}.wild
let z = abs(v(vref))
let f = real(frequency)
* figures: begin
let ok = (vref_v ge 0.675) and (vref_v le 0.825) and (wild lt 0.5)
let z0 = z[0]
* find the -3 dB point, log-interpolated
let k = 0
let fp = 0
while k < length(z) - 1
  if (z[k] ge z0 / sqrt(2)) and (z[k + 1] lt z0 / sqrt(2))
    let a = (log10(z[k]) - log10(z0 / sqrt(2))) / (log10(z[k]) - log10(z[k + 1]))
    let fp = 10 ^ (log10(f[k]) + a * (log10(f[k + 1]) - log10(f[k])))
    break
  end
  let k = k + 1
end
let zout_kohm = ok * z0 / 1e3
let zout_pole_khz = ok * fp / 1e3
* figures: end
let vref_mv = vref_v * 1000
print zout_kohm
print zout_pole_khz
print vref_mv
print vbu_v
print vbl_v
print wild
.endc
.end
