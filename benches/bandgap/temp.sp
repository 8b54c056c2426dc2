* bandgap temp bench: box TC of Vref and the dVBE slope from -20 to 85 C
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

* sort the points by temperature
let n = path_n
let t = vector(n)
let vr = vector(n)
let dv = vector(n)
let wild = vector(n)
let i = 0
let j = n - 1
while j ge n_up
  let t[i] = path_t[j]
  let vr[i] = path_vref[j]
  let dv[i] = path_dvbe[j]
  let wild[i] = path_bad[j]
  let i = i + 1
  let j = j - 1
end
let j = 0
while j lt n_up
  let t[i] = path_t[j]
  let vr[i] = path_vref[j]
  let dv[i] = path_dvbe[j]
  let wild[i] = path_bad[j]
  let i = i + 1
  let j = j + 1
end
* figures: begin
let ok = (vecmin(vr) ge 0.675) and (vecmax(vr) le 0.825) and (vecmax(wild) lt 0.5)
let tc_box = (vecmax(vr) - vecmin(vr)) / ((ok * mean(vr) + (1 - ok)) * 105) * 1e6
let dt = t - mean(t)
let slope = mean(dt * (dv - mean(dv))) / mean(dt * dt)
let slope_err = abs(slope / (8.617333e-5 * ln(10)) - 1) * 100
let tc_ppm = ok * tc_box + (1 - ok) * 1e6
let dvbe_slope_err_pct = ok * slope_err + (1 - ok) * 1e3
let dvbe_slope_uv_k = slope * 1e6
let vref_min_mv = vecmin(vr) * 1000
let vref_max_mv = vecmax(vr) * 1000
* figures: end
print tc_ppm
print dvbe_slope_err_pct
print dvbe_slope_uv_k
print vref_min_mv
print vref_max_mv
print n

* write the curve for the datasheet
setscale t
set wr_vecnames
wrdata curve_vref_temp.txt vr
.endc
.end
