* bandgap line bench: line regulation and lowest supply over a VDD sweep
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
VIPTAT iptat iptat_load 0
XLOAD iptat_load iptat_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.include $ROOT/benches/bandgap/start.inc

.control
set num_threads=1
alterparam vdd = 1.98
reset
.include $ROOT/benches/bandgap/anchor.inc
set walk_to = $walk_temp
.include $ROOT/benches/bandgap/walk.inc
setplot $walk
let first = path_n - 1
let route_bad = vecmax(path_bad)

* step VDD down until Vref leaves 1 % of its value at 1.8 V
let x1 = 1.98
let has2 = 0
let v_at = 1.98
let v_ref = 0
let v_go = 1
while (v_at gt 1.005) and (v_go gt 0)
  let v_at = v_at - 0.01
  set step_vdd = "$&v_at"
  set step_x = "$&v_at"
  set step_temp = $walk_temp
  set step_predict = 1
  if v_at ge 1.6199
    set walk_window = 1
    set walk_jump = 0.01
  else
    set walk_window = 0
    set walk_jump = 10
  end
.include $ROOT/benches/bandgap/step.inc
  if abs(v_at - 1.8) lt 0.001
    let v_ref = s_vref
  end
  if (v_at lt 1.6199) and (abs(s_vref - v_ref) gt 0.01 * v_ref)
    let v_go = 0
  end
end
setplot $walk
let n = path_n - first
let vdd_v = vector(n)
let vr = vector(n)
let wild = vector(n)
let i = 0
while i lt n
  let vdd_v[i] = path_vdd[first + i]
  let vr[i] = path_vref[first + i]
  let wild[i] = path_bad[first + i]
  let i = i + 1
end
let wild[0] = wild[0] + route_bad + walk_bad
* figures: begin
let n = length(vr)
let in_line = (vdd_v ge 1.6199) and (vdd_v le 1.9801)
let hi = 0
let lo = 10
let ok = vecmax(wild) lt 0.5
let vref_1v8 = 0
let i = 0
while i < n
  if in_line[i] > 0.5
    if vr[i] > hi
      let hi = vr[i]
    end
    if vr[i] < lo
      let lo = vr[i]
    end
    if (vr[i] < 0.675) or (vr[i] > 0.825)
      let ok = 0
    end
  end
  if abs(vdd_v[i] - 1.8) < 0.001
    let vref_1v8 = vr[i]
  end
  let i = i + 1
end
let vref_ref = ok * vref_1v8 + (1 - ok)
let vdd_low = 10
let inside = ok
let i = 0
while i < n
  if inside > 0.5
    if abs(vr[i] / vref_ref - 1) <= 0.01
      let vdd_low = vdd_v[i]
    else
      let inside = 0
    end
  end
  let i = i + 1
end
let reg_mv_per_v = ok * (hi - lo) / 0.36 * 1000 + (1 - ok) * 1e3
let vdd_min_v = ok * vdd_low + (1 - ok) * 10
let vref_1v8_mv = vref_1v8 * 1000
* figures: end
print reg_mv_per_v
print vdd_min_v
print vref_1v8_mv
print n

* write the curve for the datasheet
setscale vdd_v
set wr_vecnames
wrdata curve_vref_vdd.txt vr
.endc
.end
