* crystal: 4.000 MHz AT-cut fundamental at its datasheet's maximum ESR, with the board's load (doc/pierce.md)
.param xtal_fs = 4.000meg
.param xtal_r1 = 150
.param xtal_c1 = 12.0f
.param xtal_w = {2 * 3.14159265358979 * xtal_fs}
.param xtal_l1 = {1 / (xtal_w * xtal_w * xtal_c1)}
.param xtal_c0 = 4.0p
.param xtal_cpin = 16p
.param xtal_im0 = 0

* Preset the motional current at the operating point: IK circulates xtal_im0 through L1 (a short at DC) and
* stops at the first step, so L1 starts the transient with that current.
.subckt crystal XA XB
L1 XA m1 {xtal_l1}
C1 m1 m2 {xtal_c1}
R1 m2 XB {xtal_r1}
C0 XA XB {xtal_c0}
IK XA m1 pwl(0 {xtal_im0} 1p 0)
.ends crystal

* The same crystal with R1's thermal noise in series, a waveform that benches/pierce/pn.py writes to r1_noise.txt
.subckt crystal_pn XA XB
L1 XA m1 {xtal_l1}
C1 m1 m2 {xtal_c1}
ARN %vd([nv 0]) r1_noise
RNV nv 0 1
EVN m2 m3 nv 0 1
R1 m3 XB {xtal_r1}
C0 XA XB {xtal_c0}
IK XA m1 pwl(0 {xtal_im0} 1p 0)
.ends crystal_pn
.model r1_noise filesource (file="r1_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
