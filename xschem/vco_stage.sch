v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -700 -380 0 0 {name=p2 lab=en1}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=en2}
C {devices/ipin.sym} -700 -340 0 0 {name=p4 lab=en3}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=en4}
C {devices/ipin.sym} -700 -300 0 0 {name=p6 lab=en5}
C {devices/ipin.sym} -700 -280 0 0 {name=p7 lab=en6}
C {devices/ipin.sym} -700 -260 0 0 {name=p8 lab=en7}
C {devices/ipin.sym} -700 -240 0 0 {name=p9 lab=en8}
C {devices/ipin.sym} -700 -220 0 0 {name=p10 lab=en9}
C {devices/ipin.sym} -700 -200 0 0 {name=p11 lab=en10}
C {devices/ipin.sym} -700 -180 0 0 {name=p12 lab=en11}
C {devices/ipin.sym} -700 -160 0 0 {name=p13 lab=en12}
C {devices/ipin.sym} -700 -140 0 0 {name=p14 lab=en13}
C {devices/ipin.sym} -700 -120 0 0 {name=p15 lab=en14}
C {devices/ipin.sym} -700 -100 0 0 {name=p16 lab=en15}
C {devices/iopin.sym} -700 -80 0 0 {name=p17 lab=vring}
C {devices/iopin.sym} -700 -60 0 0 {name=p18 lab=vss}
C {devices/opin.sym} -700 -40 0 0 {name=p19 lab=out}
T {inverter} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum L; regular Vt keeps the stage's temperature slope alike at every process} 45 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN W=12 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low Vt to keep vring low for the current source's headroom} 45 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -40 0 0 {name=CF model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {fixed load, sets the top band} 425 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 120 0 0 {name=CW m=1 value=12f footprint=1206 device="ceramic capacitor"}
T {wire estimate, about 80 um through the band bank} 425 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 90 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {band capacitors, cap k is on while band < k} 900 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -250 0 0 {name=C1 model=cap_mim_m3_1 W=2.89 L=2.89 MF=1 spiceprefix=X}
T {step 1, sized in simulation for 5.2 %} 975 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -280 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 950 -220 0 0 {name=l14 sig_type=std_logic lab=plate1}
C {sky130_fd_pr/nfet_01v8.sym} 930 -160 0 0 {name=MB1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 975 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -190 0 1 {name=l15 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 910 -160 0 0 {name=l16 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 950 -130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1370 -250 0 0 {name=C2 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
T {step 2, sized in simulation for 5.2 %} 1395 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -280 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1370 -220 0 0 {name=l20 sig_type=std_logic lab=plate2}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -160 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 1395 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -190 0 1 {name=l21 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 1330 -160 0 0 {name=l22 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 1370 -130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1790 -250 0 0 {name=C3 model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
T {step 3, sized in simulation for 5.2 %} 1815 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1790 -280 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1790 -220 0 0 {name=l26 sig_type=std_logic lab=plate3}
C {sky130_fd_pr/nfet_01v8.sym} 1770 -160 0 0 {name=MB3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 1815 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1790 -190 0 1 {name=l27 sig_type=std_logic lab=plate3}
C {devices/lab_pin.sym} 1750 -160 0 0 {name=l28 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1790 -130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1790 -160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2210 -250 0 0 {name=C4 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
T {step 4, sized in simulation for 5.2 %} 2235 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2210 -280 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2210 -220 0 0 {name=l32 sig_type=std_logic lab=plate4}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -160 0 0 {name=MB4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 2235 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2210 -190 0 1 {name=l33 sig_type=std_logic lab=plate4}
C {devices/lab_pin.sym} 2170 -160 0 0 {name=l34 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 2210 -130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2210 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 -250 0 0 {name=C5 model=cap_mim_m3_1 W=2.61 L=2.61 MF=1 spiceprefix=X}
T {step 5, sized in simulation for 5.2 %} 2655 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2630 -280 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2630 -220 0 0 {name=l38 sig_type=std_logic lab=plate5}
C {sky130_fd_pr/nfet_01v8.sym} 2610 -160 0 0 {name=MB5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 2655 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2630 -190 0 1 {name=l39 sig_type=std_logic lab=plate5}
C {devices/lab_pin.sym} 2590 -160 0 0 {name=l40 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 2630 -130 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2630 -160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 -250 0 0 {name=C6 model=cap_mim_m3_1 W=2.56 L=2.56 MF=1 spiceprefix=X}
T {step 6, sized in simulation for 5.2 %} 3075 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3050 -280 0 0 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3050 -220 0 0 {name=l44 sig_type=std_logic lab=plate6}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -160 0 0 {name=MB6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 3075 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3050 -190 0 1 {name=l45 sig_type=std_logic lab=plate6}
C {devices/lab_pin.sym} 3010 -160 0 0 {name=l46 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 3050 -130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3050 -160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3470 -250 0 0 {name=C7 model=cap_mim_m3_1 W=2.48 L=2.48 MF=1 spiceprefix=X}
T {step 7, sized in simulation for 5.2 %} 3495 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3470 -280 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3470 -220 0 0 {name=l50 sig_type=std_logic lab=plate7}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -160 0 0 {name=MB7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 3495 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3470 -190 0 1 {name=l51 sig_type=std_logic lab=plate7}
C {devices/lab_pin.sym} 3430 -160 0 0 {name=l52 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} 3470 -130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3470 -160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3890 -250 0 0 {name=C8 model=cap_mim_m3_1 W=2.42 L=2.42 MF=1 spiceprefix=X}
T {step 8, sized in simulation for 5.2 %} 3915 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3890 -280 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3890 -220 0 0 {name=l56 sig_type=std_logic lab=plate8}
C {sky130_fd_pr/nfet_01v8.sym} 3870 -160 0 0 {name=MB8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 3915 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3890 -190 0 1 {name=l57 sig_type=std_logic lab=plate8}
C {devices/lab_pin.sym} 3850 -160 0 0 {name=l58 sig_type=std_logic lab=en8}
C {devices/lab_pin.sym} 3890 -130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3890 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4310 -250 0 0 {name=C9 model=cap_mim_m3_1 W=2.37 L=2.37 MF=1 spiceprefix=X}
T {step 9, sized in simulation for 5.2 %} 4335 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4310 -280 0 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4310 -220 0 0 {name=l62 sig_type=std_logic lab=plate9}
C {sky130_fd_pr/nfet_01v8.sym} 4290 -160 0 0 {name=MB9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 4335 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4310 -190 0 1 {name=l63 sig_type=std_logic lab=plate9}
C {devices/lab_pin.sym} 4270 -160 0 0 {name=l64 sig_type=std_logic lab=en9}
C {devices/lab_pin.sym} 4310 -130 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4310 -160 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4730 -250 0 0 {name=C10 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
T {step 10, sized in simulation for 5.2 %} 4755 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4730 -280 0 0 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4730 -220 0 0 {name=l68 sig_type=std_logic lab=plate10}
C {sky130_fd_pr/nfet_01v8.sym} 4710 -160 0 0 {name=MB10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 4755 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4730 -190 0 1 {name=l69 sig_type=std_logic lab=plate10}
C {devices/lab_pin.sym} 4690 -160 0 0 {name=l70 sig_type=std_logic lab=en10}
C {devices/lab_pin.sym} 4730 -130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4730 -160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 -250 0 0 {name=C11 model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
T {step 11, sized in simulation for 5.2 %} 5175 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5150 -280 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5150 -220 0 0 {name=l74 sig_type=std_logic lab=plate11}
C {sky130_fd_pr/nfet_01v8.sym} 5130 -160 0 0 {name=MB11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 5175 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5150 -190 0 1 {name=l75 sig_type=std_logic lab=plate11}
C {devices/lab_pin.sym} 5110 -160 0 0 {name=l76 sig_type=std_logic lab=en11}
C {devices/lab_pin.sym} 5150 -130 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5150 -160 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5570 -250 0 0 {name=C12 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {step 12, sized in simulation for 5.2 %} 5595 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5570 -280 0 0 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5570 -220 0 0 {name=l80 sig_type=std_logic lab=plate12}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -160 0 0 {name=MB12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 5595 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5570 -190 0 1 {name=l81 sig_type=std_logic lab=plate12}
C {devices/lab_pin.sym} 5530 -160 0 0 {name=l82 sig_type=std_logic lab=en12}
C {devices/lab_pin.sym} 5570 -130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5570 -160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5990 -250 0 0 {name=C13 model=cap_mim_m3_1 W=2.15 L=2.15 MF=1 spiceprefix=X}
T {step 13, sized in simulation for 5.2 %} 6015 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5990 -280 0 0 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5990 -220 0 0 {name=l86 sig_type=std_logic lab=plate13}
C {sky130_fd_pr/nfet_01v8.sym} 5970 -160 0 0 {name=MB13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 6015 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5990 -190 0 1 {name=l87 sig_type=std_logic lab=plate13}
C {devices/lab_pin.sym} 5950 -160 0 0 {name=l88 sig_type=std_logic lab=en13}
C {devices/lab_pin.sym} 5990 -130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5990 -160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6410 -250 0 0 {name=C14 model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
T {step 14, sized in simulation for 5.2 %} 6435 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6410 -280 0 0 {name=l91 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 6410 -220 0 0 {name=l92 sig_type=std_logic lab=plate14}
C {sky130_fd_pr/nfet_01v8.sym} 6390 -160 0 0 {name=MB14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 6435 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6410 -190 0 1 {name=l93 sig_type=std_logic lab=plate14}
C {devices/lab_pin.sym} 6370 -160 0 0 {name=l94 sig_type=std_logic lab=en14}
C {devices/lab_pin.sym} 6410 -130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6410 -160 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6830 -250 0 0 {name=C15 model=cap_mim_m3_1 W=2.04 L=2.04 MF=1 spiceprefix=X}
T {step 15, sized in simulation for 5.2 %} 6855 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6830 -280 0 0 {name=l97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 6830 -220 0 0 {name=l98 sig_type=std_logic lab=plate15}
C {sky130_fd_pr/nfet_01v8.sym} 6810 -160 0 0 {name=MB15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {band switch, R C well under a period} 6855 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6830 -190 0 1 {name=l99 sig_type=std_logic lab=plate15}
C {devices/lab_pin.sym} 6790 -160 0 0 {name=l100 sig_type=std_logic lab=en15}
C {devices/lab_pin.sym} 6830 -130 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6830 -160 0 1 {name=l102 sig_type=std_logic lab=vss}
