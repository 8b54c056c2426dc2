v {xschem version=3.4.7 file_version=1.2
* bandgap reference symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout pinnumber=1}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=VREF dir=out pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=IPTAT dir=out pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=VBIASU dir=inout pinnumber=5 test=true}
B 5 97.5 37.5 102.5 42.5 {name=VBIASL dir=inout pinnumber=6 test=true}
T {bandgap} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -46.5 0 0 0.2 0.2 {}
T {VSS} -75 33.5 0 0 0.2 0.2 {}
T {VREF} 75 -46.5 0 1 0.2 0.2 {}
T {IPTAT} 75 -26.5 0 1 0.2 0.2 {}
T {VBIASU} 75 13.5 0 1 0.2 0.2 {}
T {VBIASL} 75 33.5 0 1 0.2 0.2 {}
T {test} 105 13.5 0 0 0.15 0.15 {layer=8}
T {test} 105 33.5 0 0 0.15 0.15 {layer=8}
T {@#0:net_name} -105 -52 0 1 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} -105 28 0 1 0.15 0.15 {layer=15 hide=instance}
T {@#2:net_name} 105 -52 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#3:net_name} 105 -32 0 0 0.15 0.15 {layer=15 hide=instance}
