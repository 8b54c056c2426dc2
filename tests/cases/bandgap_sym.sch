v {xschem version=3.4.7 file_version=1.2
* bandgap symbol on a supply and a load
}
G {}
K {}
V {}
S {}
E {}
N -240 -40 -170 -40 {lab=VDD}
N -170 -40 -100 -40 {lab=VDD}
N -240 20 -240 80 {lab=GND}
N -100 40 -100 80 {lab=GND}
N 100 -40 160 -40 {lab=VREF}
N 100 -20 180 -20 {lab=IPTAT}
N 180 -20 260 -20 {lab=IPTAT}
N 260 40 260 80 {lab=GND}
N 100 20 160 20 {lab=VBIASU}
N 100 40 160 40 {lab=VBIASL}
C {views/bandgap.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -240 -10 0 0 {name=V1 value=1.8 savecurrent=false}
C {devices/gnd.sym} -240 80 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -100 80 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 260 80 0 0 {name=l3 lab=GND}
C {devices/res.sym} 260 10 0 0 {name=R1 value=100k m=1}
C {devices/lab_pin.sym} -170 -40 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -40 0 1 {name=p2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 180 -20 0 1 {name=p3 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 160 20 0 1 {name=p4 sig_type=std_logic lab=VBIASU}
C {devices/lab_pin.sym} 160 40 0 1 {name=p5 sig_type=std_logic lab=VBIASL}
