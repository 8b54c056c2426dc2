* Pierce pn bench: the oscillator near its steady swing with transient noise sources sized by benches/pierce/pn.py
.include $ROOT/benches/pierce/crystal.sp
.options klu reltol=1e-3 vntol=1e-7 abstol=1e-13

VDD vdd 0 dc {vdd}
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
XQ xin xout crystal_pn
CA xin 0 {xtal_cpin}
CB xout 0 {xtal_cpin}
* the amplifier's noise current into XOUT: white and 1/f (pn_noise.sp)
.param pn_na = 0
.param pn_namp = 0
INA xout 0 dc 0 trnoise({pn_na} {xtal_nt} 1 {pn_namp})
.param osc_vpp = 0.55
.param xtal_im0 = {xtal_w * osc_vpp * (xtal_cpin / 2 + xtal_c0)}

.control
set num_threads=1
set filetype=binary
tran 5n 2.5m 0 5n
let vr1 = v(xq.m3) - v(xout)
write pn.raw v(xout) vr1
.endc
.end
