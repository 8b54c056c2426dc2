* bandgap iptat bench: IPTAT and its temperature dependence
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

.control
set num_threads=1
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = 85
.include $ROOT/benches/bandgap/walk.inc
setplot $walk
let n_up = path_n
set walk_to = -20
.include $ROOT/benches/bandgap/walk.inc
setplot $walk
let vr27 = path_vref[0]
let i27 = path_iptat[0]

* sort the points by temperature
let n = path_n
let t = vector(n)
let vr = vector(n)
let ip = vector(n)
let i = 0
let j = n - 1
while j ge n_up
  let t[i] = path_t[j]
  let vr[i] = path_vref[j]
  let ip[i] = path_iptat[j]
  let i = i + 1
  let j = j - 1
end
let j = 0
while j lt n_up
  let t[i] = path_t[j]
  let vr[i] = path_vref[j]
  let ip[i] = path_iptat[j]
  let i = i + 1
  let j = j + 1
end
let wild = vecmax(path_bad) + walk_bad
* figures: begin
let ok = (vecmin(vr) ge 0.675) and (vecmax(vr) le 0.825) and (vr27 ge 0.675) and (vr27 le 0.825) and (wild lt 0.5)
let i27_safe = ok * i27 + (1 - ok)
let dt = t - mean(t)
let slope = mean(dt * (ip - mean(ip))) / mean(dt * dt)
let iptat_ua = ok * i27 * 1e6
let iptat_m20_ua = ok * ip[0] * 1e6
let iptat_85_ua = ok * ip[n - 1] * 1e6
let iptat_tc_ppm = ok * (ip[n - 1] - ip[0]) / (i27_safe * 105) * 1e6
let iptat_ptat_err_pct = ok * (slope * 300.15 / i27_safe - 1) * 100 + (1 - ok) * 1e3
* figures: end
print iptat_ua
print iptat_m20_ua
print iptat_85_ua
print iptat_tc_ppm
print iptat_ptat_err_pct
.endc
.end
