* bandgap line bench: line regulation and lowest supply over a VDD sweep
* The kit's resistor model has false solutions with nodes off the rails.
.title bandgap line bench
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 1.98
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.nodeset v(xdut.va)=0.70 v(xdut.vb)=0.70 v(xdut.ve2)=0.64 v(vref)=0.76 v(vbl)=0.40 v(xdut.tail)=0.15
+ v(xdut.nbias)=0.5
+ v(xdut.su)=0.1 v(xdut.st)=0.1
+ v(xdut.vy)=0.70 v(xdut.ve3)=0.65 v(xdut.tp)=0.15

.control
set num_threads=1
set probed = ( vref vbu vbl xdut.va xdut.vb xdut.ve2 xdut.ve3 xdut.vy xdut.gp xdut.xp xdut.xm xdut.su )
dc VDD 1.98 1.00 -0.01
set sweep = $curplot
let vdd_v = v(vdd)
let vr = v(vref)
let wild = 0 * vdd_v
foreach nd $probed
  let wild = wild + (v($nd) gt vdd_v + 0.1) + (v($nd) lt -0.1)
end
let retried = 0
let i = 0
while i < length(vr)
  if wild[i] > 0
* solve again with smaller gmin
    let v_at = vdd_v[i]
    alter vdd dc = $&v_at
    option gmin = 1e-13
    op
    option gmin = 1e-12
    set point = $curplot
    setplot $sweep
    let retried = retried + 1
    set at = ""
    let w = 0
    foreach nd $probed
      let w = w + ({$point}.v($nd) gt {$point}.v(vdd) + 0.1) + ({$point}.v($nd) lt -0.1)
    end
    if (w > 0) and (i > 0)
* sweep from the point before
      let v_before = vdd_v[i - 1]
      dc VDD $&v_before $&v_at -0.01
      set point = $curplot
      setplot $sweep
      let retried = retried + 1
      set at = "[1]"
      let w = 0
      foreach nd $probed
        let w = w + ({$point}.v($nd)$at gt {$point}.v(vdd)$at + 0.1) + ({$point}.v($nd)$at lt -0.1)
      end
    end
    let wild[i] = w gt 0
    let vr[i] = {$point}.v(vref)$at
  end
  let i = i + 1
end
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
print retried
* write the curve for the datasheet
setplot $sweep
set wr_vecnames
wrdata curve_vref_vdd.txt vr
.endc
.end
