* bandgap startup_1ms bench: Vref's settling after a 1 ms VDD ramp
* The .control block reads no parameters, so the .tran line and t_ramp repeat tramp.
* rshunt, gear and reltol 1e-4 keep the kit's resistor model from holding a node kilovolts off the rails.
.title bandgap start-up bench, 1 ms ramp
.options klu rshunt=1e12 method=gear reltol=1e-4
.param tramp=1m

VDD vdd 0 pwl(0 0 {tramp} {vdd})
XDUT vdd 0 vref iptat vbu vbl bandgap
XLOAD iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
* hold the biases during the ramp
VHOLD hold 0 pwl(0 1 {tramp} 1 {tramp+1n} 0)
SHOLDU vbu vdd hold 0 hold_switch
SHOLDL vbl vdd hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=1k roff=1e12)
* step grid: its corners are breakpoints, which keep steps within 2 us for 80 us after the release;
* held, the block takes steps of up to 20 us
VGRID grid 0 pwl(0u 0 2u 1 4u 0 6u 1 8u 0 10u 1 12u 0 14u 1 16u 0 18u 1 20u 0 22u 1 24u 0 26u 1
+ 28u 0 30u 1 32u 0 34u 1 36u 0 38u 1 40u 0 42u 1 44u 0 46u 1 48u 0 50u 1 52u 0 54u 1
+ 56u 0 58u 1 60u 0 62u 1 64u 0 66u 1 68u 0 70u 1 72u 0 74u 1 76u 0 78u 1 80u 0) td={tramp}
RGRID grid 0 1k

.control
set num_threads=1
tran 20n 1.2m 0 20u uic
let t = time
let vr = v(vref)
let t_ramp = 1m
* figures: begin
let n = length(vr)
let vfin = vr[n - 1]
let ok = (vfin ge 0.675) and (vfin le 0.825)
let vref_fin = ok * vfin + (1 - ok)
let dev = abs(vr / vref_fin - 1)
* find the last point outside (-1 if none)
let after = t ge (t_ramp - 1e-12)
let outside = dev gt 0.01
let last_out = vecmax(after * outside * (vector(n) + 1)) - 1
let settle = 0
if last_out ge 0
  if last_out lt n - 2
    let j = last_out
    let t_in = t[j] + (dev[j] - 0.01) / (dev[j] - dev[j + 1]) * (t[j + 1] - t[j])
    let settle = (t_in - t_ramp) * 1e6
  else
    let settle = 200
  end
end
let settle_us = ok * settle + (1 - ok) * 200
* figures: end
print settle_us
let vref_final_mv = vfin * 1000
print vref_final_mv
* write the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata curve_startup.txt vr v(vdd)
.endc
.end
