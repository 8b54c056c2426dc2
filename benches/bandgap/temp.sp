* bandgap temp bench: box TC of Vref and the dVBE slope from -20 to 85 C
* Each temperature is a fresh .op: a .dc temp sweep follows its last solution across jumps.
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap temperature bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.76 v(xdut.vb)=0.76 v(xdut.ve2)=0.71 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5 v(vbu)={vdd-0.8} v(xdut.xm)={vdd-0.75} v(xdut.pa)={vdd-0.3} v(xdut.pb)={vdd-0.3}
+ v(xdut.pc)={vdd-0.3}
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.76 v(xdut.ve3)=0.71 v(xdut.gp)={vdd-0.8} v(xdut.xp)={vdd-0.75} v(xdut.tp)=0.15

.control
set num_threads=1
set base = $curplot
let t = vector(22) * 5 - 20
let vr = vector(22)
let dv = vector(22)
let wild = vector(22) * 0
let retried = 0
let i = 0
set prev_c = -20
foreach temp_c -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $temp_c
  op
  set point = $curplot
  setplot $base
  set at = ""
  let w = 0
  foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
    let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
  end
  if w > 0
* solve again with smaller gmin
    option gmin = 1e-13
    op
    option gmin = 1e-12
    set point = $curplot
    setplot $base
    let retried = retried + 1
    let w = 0
    foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
      let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
    end
  end
  if w > 0
    if i > 0
* sweep from the point before
      dc temp $prev_c $temp_c 5
      set point = $curplot
      setplot $base
      let retried = retried + 1
* read the sweep's second point
      set at = "[1]"
      let w = 0
      foreach nd vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su
        let w = w + ({$point}.v($nd)$at gt {$point}.v(vdd)$at + 0.1) + ({$point}.v($nd)$at lt -0.1)
      end
    end
  end
  let wild[i] = w gt 0
  let vr[i] = {$point}.v(vref)$at
  let dv[i] = {$point}.v(xdut.va)$at - {$point}.v(xdut.ve2)$at
  set prev_c = $temp_c
  let i = i + 1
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
print retried
* write the curve for the datasheet
setplot $base
setscale t
set wr_vecnames
wrdata curve_vref_temp.txt vr
.endc
.end
