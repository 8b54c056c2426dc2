* bandgap restart_1ms bench: Vref's settling when the supply returns in 1 ms after a power-off of toff
* The .control block reads no parameters, so the sources VTOFF, VTFALL and VTRET carry the times it needs.
* rshunt, gear and reltol 1e-4 keep the kit's resistor model from holding a node kilovolts off the rails.
.title bandgap restart bench, return in 1 ms
.options klu rshunt=1e12 method=gear reltol=1e-4
.param tedge=1u trise=1m ton=100u window=200u
.param tfall={ton + tedge + toff}
.param tret={tfall + trise}

* start, settle, fall in 1 us, stay off, return in 1 ms
VDD vdd 0 pwl(0 0 {tedge} {vdd} {ton} {vdd} {ton + tedge} 0 {tfall} 0 {tret} {vdd})
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
VTOFF off_time 0 {toff}
VTFALL at_fall 0 {ton}
VTRET at_return 0 {tret}
* step grid: breakpoints every 2 us for 80 us after the return, as in the start-up benches
VGRID grid 0 pwl(0u 0 2u 1 4u 0 6u 1 8u 0 10u 1 12u 0 14u 1 16u 0 18u 1 20u 0 22u 1 24u 0 26u 1
+ 28u 0 30u 1 32u 0 34u 1 36u 0 38u 1 40u 0 42u 1 44u 0 46u 1 48u 0 50u 1 52u 0 54u 1
+ 56u 0 58u 1 60u 0 62u 1 64u 0 66u 1 68u 0 70u 1 72u 0 74u 1 76u 0 78u 1 80u 0) td={tret}
RGRID grid 0 1k
.tran 20n {tret + window} 0 20u uic

.control
set num_threads=1
run
let t = time
let vr = v(vref)
let t_fall = v(at_fall)[0]
let t_ret = v(at_return)[0]
* figures: begin
let n = length(vr)
let idx = vector(n)
let vfin = vr[n - 1]
let window_us = (t[n - 1] - t_ret) * 1e6
let ok = (vfin ge 0.675) and (vfin le 0.825)
let vref_fin = ok * vfin + (1 - ok)
let dev = abs(vr / vref_fin - 1)
* check the first start settled where the return settles
let i_fall = vecmax((t le t_fall) * (idx + 1)) - 1
let vbefore = vr[i_fall]
let same = abs(vbefore / vref_fin - 1) le 1e-3
* find the last point outside after the return (-1 if none)
let after = t ge (t_ret - 1e-12)
let outside = dev gt 0.01
let last_out = vecmax(after * outside * (idx + 1)) - 1
let settle = 0
if last_out ge 0
  if last_out lt n - 2
    let j = last_out
    let t_in = t[j] + (dev[j] - 0.01) / (dev[j] - dev[j + 1]) * (t[j + 1] - t[j])
    let settle = (t_in - t_ret) * 1e6
  else
    let settle = window_us
  end
end
let good = ok * same
let settle_us = good * settle + (1 - good) * window_us
* peaks over the final value, after the first start and after the return
let overshoot_pct = (vecmax(after * vr) / vref_fin - 1) * 100
let cold_overshoot_pct = (vecmax((t le t_fall) * vr) / vref_fin - 1) * 100
* figures: end
print settle_us overshoot_pct cold_overshoot_pct
let vref_final_mv = vfin * 1000
let vref_before_mv = vbefore * 1000
let toff_us = v(off_time)[0] * 1e6
print vref_final_mv vref_before_mv toff_us
* the state the return starts from
let vbu_min_v = vecmin(v(vbu))
let vref_return_v = vr[vecmax((t le t_ret) * (idx + 1)) - 1]
let su_return_v = v(xdut.su)[vecmax((t le t_ret) * (idx + 1)) - 1]
print vbu_min_v vref_return_v su_return_v
* write the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata curve_restart.txt vr v(vdd) v(vbu) v(xdut.su)
.endc
.end
