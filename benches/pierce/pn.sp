* Pierce pn bench: the oscillator near its steady swing with the noise waveforms of benches/pierce/pn.py
.include $ROOT/benches/pierce/crystal.sp
.options klu reltol=1e-3 vntol=1e-7 abstol=1e-13

VDD vdd 0 dc {vdd}
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
XQ xin xout crystal_pn
CA xin 0 {xtal_cpin}
CB xout 0 {xtal_cpin}
* the amplifier's noise current into XOUT, white and 1/f, a waveform in amp_noise.txt (1 V for 1 A)
ANA %vd([na 0]) amp_noise
.model amp_noise filesource (file="amp_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
RNA na 0 1
GNA xout 0 na 0 1
.param osc_vpp = 0.89
.param xtal_im0 = {xtal_w * osc_vpp * (xtal_cpin / 2 + xtal_c0)}

.control
set num_threads=1
set filetype=binary
save v(xout) v(xq.m3)
tran 5n 2.5m 0 5n
let vr1 = v(xq.m3) - v(xout)
write pn.raw v(xout) vr1
.endc
.end
