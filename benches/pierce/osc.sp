* Pierce osc bench: the oscillator from its operating point, the motional current preset for 0.3 Vpp, then 1 mVpp
.include $ROOT/benches/pierce/crystal.sp
.options klu reltol=1e-3 vntol=1e-7 abstol=1e-13

VDD vdd 0 dc {vdd}
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
XQ xin xout crystal
CA xin 0 {xtal_cpin}
CB xout 0 {xtal_cpin}
* A motional current of amplitude Im swings XOUT by Im / (w (Cpin / 2 + C0)) peak to peak.
.param osc_vpp = 0.3
.param xtal_im0 = {xtal_w * osc_vpp * (xtal_cpin / 2 + xtal_c0)}

.control
set num_threads=1
set wr_singlescale
* 1,000 cycles, steps at most a fiftieth of a period; keep only what is written
save v(xout) v(xq.m2)
tran 5n 250u 0 5n
let vr1 = v(xq.m2) - v(xout)
wrdata osc_large.txt v(xout) vr1
* the small run only where the large one grows: otherwise amp_vpp is 0 whatever it gives
meas tran first_pp pp vr1 from=0 to=5u
meas tran last_pp pp vr1 from=245u to=250u
if last_pp > first_pp
  alterparam osc_vpp = 1m
  reset
  tran 5n 250u 0 5n
  let vr1 = v(xq.m2) - v(xout)
  wrdata osc_small.txt v(xout) vr1
end
.endc
.end
