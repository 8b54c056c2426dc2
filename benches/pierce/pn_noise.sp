* Pierce pn noise bench: the amplifier's noise current into XOUT at AC ground, and R1's own density
.include $ROOT/benches/pierce/crystal.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
CA xin 0 {xtal_cpin}
C0 xin xout {xtal_c0}
* XOUT held at AC ground through VSC; HSENSE gives its current as a voltage
VSC xout xac 0
CBIG xac 0 1
HSENSE hn 0 VSC 1
RX rx 0 {xtal_r1}

.control
set num_threads=1
* densities: A^2/Hz into XOUT, V^2/Hz of R1
noise v(hn) vdd lin 1 1k 1k
let si_1k = onoise_spectrum ^ 2
print si_1k
noise v(hn) vdd lin 1 4meg 4meg
let si_4meg = onoise_spectrum ^ 2
print si_4meg
noise v(rx) vdd lin 1 4meg 4meg
let sv_r1 = onoise_spectrum ^ 2
print sv_r1
.endc
.end
