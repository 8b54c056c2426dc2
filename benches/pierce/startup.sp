* Pierce startup bench: a 1 us VDD ramp from zero, the motional current preset for 10 uVpp at XOUT
.include $ROOT/benches/pierce/crystal.sp
.options klu reltol=1e-3 vntol=1e-7 abstol=1e-13

VDD vdd 0 pwl(0 0 1u {vdd})
XDUT vdd 0 xin xout ibias pierce
.include $ROOT/benches/pierce/ptat.inc
XQ xin xout crystal
CA xin 0 {xtal_cpin}
CB xout 0 {xtal_cpin}
.param startup_vpp = 10u
.param xtal_im0 = {xtal_w * startup_vpp * (xtal_cpin / 2 + xtal_c0)}

.control
set num_threads=1
set filetype=binary
* steps at most a fiftieth of a period; 5.25 ms, past the row's 5 ms, so a start not settled by the end fails it;
* keep only what is written (every node over the run would fill the memory)
save v(xout)
tran 5n 5.25m 0 5n
write startup.raw v(xout)
.endc
.end
