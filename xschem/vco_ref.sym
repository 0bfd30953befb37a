v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 120 -40 120 40 {}
L 4 -120 -20 -140 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ibias dir=in}
T {ibias} -115 -26 0 0 0.2 0.2 {}
L 4 -120 0 -140 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.2 0.2 {}
L 4 -120 20 -140 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.2 0.2 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=pg dir=out}
T {pg} 115 -26 0 1 0.2 0.2 {}
T {@symname} -110 -65 0 0 0.3 0.3 {}
T {@name} 90 -60 0 0 0.2 0.2 {}
