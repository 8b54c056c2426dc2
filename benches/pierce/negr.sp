* Pierce negr bench: the amplifier's negative resistance at fs over the crystal's R1
.include $ROOT/benches/pierce/crystal.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD vdd 0 dc {vdd}
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
CA xin 0 {xtal_cpin}
CB xout 0 {xtal_cpin}
C0 xin xout {xtal_c0}
* 1 A into XIN out of XOUT, in place of the motional arm
IT xout xin dc 0 ac 1

.control
set num_threads=1
op
print v(xin) v(xout) -i(vdd)
ac lin 1 4meg 4meg
let z = v(xin) - v(xout)
let rneg_ohm = -real(z)
let xneg_ohm = imag(z)
* figures: begin
let margin = rneg_ohm / 150
* figures: end
print margin
print rneg_ohm
print xneg_ohm
.endc
.end
