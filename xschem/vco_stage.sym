v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -190 120 -190 {}
L 4 -120 190 120 190 {}
L 4 -120 -190 -120 190 {}
L 4 120 -190 120 190 {}
L 4 -120 -170 -140 -170 {}
B 5 -142.5 -172.5 -137.5 -167.5 {name=in dir=in}
T {in} -115 -176 0 0 0.2 0.2 {}
L 4 -120 -150 -140 -150 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=en1 dir=in}
T {en1} -115 -156 0 0 0.2 0.2 {}
L 4 -120 -130 -140 -130 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=en2 dir=in}
T {en2} -115 -136 0 0 0.2 0.2 {}
L 4 -120 -110 -140 -110 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=en3 dir=in}
T {en3} -115 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -140 -90 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=en4 dir=in}
T {en4} -115 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -140 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=en5 dir=in}
T {en5} -115 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -140 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=en6 dir=in}
T {en6} -115 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -140 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=en7 dir=in}
T {en7} -115 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -140 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=en8 dir=in}
T {en8} -115 -16 0 0 0.2 0.2 {}
L 4 -120 10 -140 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=en9 dir=in}
T {en9} -115 4 0 0 0.2 0.2 {}
L 4 -120 30 -140 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=en10 dir=in}
T {en10} -115 24 0 0 0.2 0.2 {}
L 4 -120 50 -140 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=en11 dir=in}
T {en11} -115 44 0 0 0.2 0.2 {}
L 4 -120 70 -140 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=en12 dir=in}
T {en12} -115 64 0 0 0.2 0.2 {}
L 4 -120 90 -140 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=en13 dir=in}
T {en13} -115 84 0 0 0.2 0.2 {}
L 4 -120 110 -140 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=en14 dir=in}
T {en14} -115 104 0 0 0.2 0.2 {}
L 4 -120 130 -140 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=en15 dir=in}
T {en15} -115 124 0 0 0.2 0.2 {}
L 4 -120 150 -140 150 {}
B 5 -142.5 147.5 -137.5 152.5 {name=vring dir=inout}
T {vring} -115 144 0 0 0.2 0.2 {}
L 4 -120 170 -140 170 {}
B 5 -142.5 167.5 -137.5 172.5 {name=vss dir=inout}
T {vss} -115 164 0 0 0.2 0.2 {}
L 4 120 -170 140 -170 {}
B 5 137.5 -172.5 142.5 -167.5 {name=out dir=out}
T {out} 115 -176 0 1 0.2 0.2 {}
T {@symname} -110 -215 0 0 0.3 0.3 {}
T {@name} 90 -210 0 0 0.2 0.2 {}
