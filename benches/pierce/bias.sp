* Pierce bias bench: supply current, gm and the pins' DC level
.include $ROOT/benches/pierce/crystal.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD vdd 0 dc {vdd}
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
* XOUT held at AC ground through VOUT; 1 A AC into XIN, which Rf alone holds at DC
VOUT xout xac 0
CBIG xac 0 1
IIN 0 xin dc 0 ac 1

.control
set num_threads=1
op
let xout_v = v(xout)
let idd_ua = -i(vdd) * 1e6
print xout_v
print idd_ua
ac lin 1 1k 1k
* gm less Rf's 0.5 uS, from the output current over the input voltage
let gm_us = real(-i(vout) / v(xin)) * 1e6
print gm_us
.endc
.end
