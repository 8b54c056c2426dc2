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

.control
set num_threads=1
tran 20n 1.2m 0 2u uic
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
.endc
.end
