v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p_ibias_cp lab=ibias_cp}
C {devices/opin.sym} -400 -370 0 0 {name=p_ibias_vco lab=ibias_vco}
C {devices/opin.sym} -400 -340 0 0 {name=p_vpreset lab=vpreset}
C {devices/iopin.sym} -400 -310 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p_vss lab=vss}
T {Bias: beta multiplier for the ring, bandgap-type reference for the pump and vpreset} -420 -520 0 0 0.4 0.4 {}
T {beta multiplier} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=Mp_ref W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l2 lab=ngate}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
T {lvt for headroom at 1.71 V, L 2 um against supply sensitivity} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -40 0 0 {name=Mp_deg W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l6 lab=pgate}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l8 lab=vdd}
T {matches Mp_ref, 1:1 mirror} 445 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Mn_ref W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 110 0 0 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 20 170 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 140 0 0 {name=l11 lab=ngate}
C {devices/lab_pin.sym} 20 140 0 0 {name=l12 lab=vss}
T {reference diode, L 2 um so the sinks copy it at 1 V drain} 45 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=Mn_deg W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 110 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 420 170 0 0 {name=l14 lab=source}
C {devices/lab_pin.sym} 380 140 0 0 {name=l15 lab=ngate}
C {devices/lab_pin.sym} 420 140 0 0 {name=l16 lab=vss}
T {four Mn_ref units, K = 4} 445 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=Rdeg W=1.41 L=37.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=source}
C {devices/lab_pin.sym} 420 330 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 400 300 0 0 {name=l19 lab=vss}
T {9.0 kOhm sets 10 uA a branch with K = 4} 445 255 0 0 0.2 0.2 {}
T {start-up} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -40 0 0 {name=Ckick model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l20 lab=kick}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l21 lab=vdd}
T {0.45 pF, bottom plate on vdd; holds kick near vdd through a 1 ms ramp} 825 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=Mkick W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 110 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 820 170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 780 140 0 0 {name=l24 lab=kick}
C {devices/lab_pin.sym} 820 140 0 0 {name=l25 lab=vss}
T {pulls pgate down until the core conducts} 845 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=Mclear W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l26 lab=kick}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l28 lab=ngate}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l29 lab=vss}
T {discharges kick once ngate is up, then carries no current} 1145 95 0 0 0.2 0.2 {}
T {ring bias} 1500 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=Mvco W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l30 lab=ibias_vco}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l32 lab=ngate}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l33 lab=vss}
T {two Mn_ref units, 20 uA} 1545 95 0 0 0.2 0.2 {}
T {reference: two pnp branches held equal by an error amplifier} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPDIO W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 lab=pg}
C {devices/lab_pin.sym} 20 600 0 0 {name=l37 lab=vdd}
T {mirror diode, one branch's current (10 uA at tt)} 45 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPA W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 380 600 0 0 {name=l40 lab=pg}
C {devices/lab_pin.sym} 420 600 0 0 {name=l41 lab=vdd}
T {branch A, the unit every copy of pg repeats} 445 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l44 lab=pg}
C {devices/lab_pin.sym} 820 600 0 0 {name=l45 lab=vdd}
T {branch B, as MPA} 845 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNDRIVE W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l48 lab=ota_out}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l49 lab=vss}
T {10 uA at the current density of MN3, so the amplifier's drains sit alike} 1245 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 900 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l50 lab=a}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l52 lab=vss}
T {one unit} 45 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 300 900 0 0 {name=Q2_1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 0 1 {name=l53 lab=e2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 320 930 0 1 {name=l55 lab=vss}
T {one of eight units, ln 8 of PTAT} 345 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 550 900 0 0 {name=Q2_2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 570 870 0 1 {name=l56 lab=e2}
C {devices/lab_pin.sym} 530 900 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 570 930 0 1 {name=l58 lab=vss}
T {one of eight units, ln 8 of PTAT} 595 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 800 900 0 0 {name=Q2_3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 1 {name=l59 lab=e2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 820 930 0 1 {name=l61 lab=vss}
T {one of eight units, ln 8 of PTAT} 845 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1050 900 0 0 {name=Q2_4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 870 0 1 {name=l62 lab=e2}
C {devices/lab_pin.sym} 1030 900 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1070 930 0 1 {name=l64 lab=vss}
T {one of eight units, ln 8 of PTAT} 1095 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1300 900 0 0 {name=Q2_5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l65 lab=e2}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l67 lab=vss}
T {one of eight units, ln 8 of PTAT} 1345 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1550 900 0 0 {name=Q2_6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 870 0 1 {name=l68 lab=e2}
C {devices/lab_pin.sym} 1530 900 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1570 930 0 1 {name=l70 lab=vss}
T {one of eight units, ln 8 of PTAT} 1595 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1800 900 0 0 {name=Q2_7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l71 lab=e2}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l73 lab=vss}
T {one of eight units, ln 8 of PTAT} 1845 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2050 900 0 0 {name=Q2_8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 870 0 1 {name=l74 lab=e2}
C {devices/lab_pin.sym} 2030 900 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2070 930 0 1 {name=l76 lab=vss}
T {one of eight units, ln 8 of PTAT} 2095 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R2 W=1.41 L=59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l77 lab=b}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l78 lab=e2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l79 lab=vss}
T {PTAT share, 13.9 kOhm} 25 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R1A W=1.41 L=522 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l80 lab=a}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l82 lab=vss}
T {CTAT share, 121 kOhm; R1/R2 = 8.8 holds the current times a res_high_po within 1.2 % from -40 to 100 C} 425 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R1B W=1.41 L=522 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l83 lab=b}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l85 lab=vss}
T {as R1A} 825 1155 0 0 0.2 0.2 {}
T {error amplifier} 0 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=MPTAIL W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l87 lab=tail}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l88 lab=pgate}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l89 lab=vdd}
T {5 uA from the beta multiplier; a low gm puts the loop's crossover near 2 MHz} 45 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1550 0 0 {name=MP1 W=64 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l90 lab=tail}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l91 lab=d1}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l92 lab=a}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l93 lab=vdd}
T {wide, in weak inversion, low offset} 445 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1550 0 0 {name=MP2 W=64 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l94 lab=tail}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l95 lab=ota_out}
C {devices/lab_pin.sym} 780 1550 0 0 {name=l96 lab=b}
C {devices/lab_pin.sym} 820 1550 0 0 {name=l97 lab=vdd}
T {as MP1} 845 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MN3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l98 lab=d1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l100 lab=d1}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l101 lab=vss}
T {load diode, L 4 um against mismatch} 445 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MN4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l102 lab=ota_out}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l104 lab=d1}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l105 lab=vss}
T {as MN3} 845 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1550 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1520 0 0 {name=l106 lab=ota_out}
C {devices/lab_pin.sym} 1200 1580 0 0 {name=l107 lab=vss}
T {dominant pole with CC2, 3.6 pF; 1 pF left 7 degrees of margin} 1225 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1550 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l108 lab=ota_out}
C {devices/lab_pin.sym} 1500 1580 0 0 {name=l109 lab=vss}
T {as CC1} 1525 1505 0 0 0.2 0.2 {}
T {reference start-up} 2000 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPSENSE W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l111 lab=sense}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l112 lab=pg}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l113 lab=vdd}
T {copy that lifts sense once the mirror conducts} 2045 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=MNSENSE W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 820 0 0 {name=l114 lab=sense}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l116 lab=start_bias}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l117 lab=vss}
T {weak pull-down, under 1 uA} 2045 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MPSB W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l119 lab=start_bias}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l120 lab=pgate}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l121 lab=vdd}
T {bias for the pull-down from the beta multiplier} 2445 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 850 0 0 {name=MNSB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l122 lab=start_bias}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2380 850 0 0 {name=l124 lab=start_bias}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l125 lab=vss}
T {diode of the pull-down's mirror} 2445 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MPSUS W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l127 lab=start_source}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l128 lab=pgate}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l129 lab=vdd}
T {5 uA for the kick} 2845 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 850 0 0 {name=MPSTART W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 820 0 0 {name=l130 lab=start_source}
C {devices/lab_pin.sym} 2820 880 0 0 {name=l131 lab=a}
C {devices/lab_pin.sym} 2780 850 0 0 {name=l132 lab=sense}
C {devices/lab_pin.sym} 2820 850 0 0 {name=l133 lab=vdd}
T {kicks branch A while sense is low} 2845 805 0 0 0.2 0.2 {}
T {pump reference} 2000 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1250 0 0 {name=MPCOPY W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l135 lab=ncp}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l136 lab=pg}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l137 lab=vdd}
T {one unit of pg} 2045 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNCPD W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l138 lab=ncp}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l140 lab=ncp}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l141 lab=vss}
T {diode, as the sink} 2045 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=Mcp W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l142 lab=ibias_cp}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l144 lab=ncp}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l145 lab=vss}
T {10 uA into the pump's input at tt; follows 1 / res_high_po} 2445 1455 0 0 0.2 0.2 {}
T {preset level} 2800 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1250 0 0 {name=MPPRE W=128 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1220 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2820 1280 0 0 {name=l147 lab=vpreset}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l148 lab=pg}
C {devices/lab_pin.sym} 2820 1250 0 0 {name=l149 lab=vdd}
T {sixteen units of pg, 160 uA} 2845 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1500 0 0 {name=Rpreset W=1.41 L=22.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l150 lab=vpreset}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l152 lab=vss}
T {5.4 kOhm: 0.85 V from the reference, and a source that presets the filter in a few us} 2825 1455 0 0 0.2 0.2 {}
T {wire estimates} 3300 -140 0 0 0.3 0.3 {}
C {devices/capa.sym} 3300 -40 0 0 {name=Cwire_ngate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=l153 lab=ngate}
C {devices/lab_pin.sym} 3300 -10 0 0 {name=l154 lab=vss}
T {wire estimate, ngate to the sinks} 3325 -85 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 100 0 0 {name=Cwire_pgate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 70 0 0 {name=l155 lab=pgate}
C {devices/lab_pin.sym} 3300 130 0 0 {name=l156 lab=vss}
T {wire estimate, pgate across the cell} 3325 55 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 240 0 0 {name=Cwire_pg m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 210 0 0 {name=l157 lab=pg}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l158 lab=vss}
T {wire estimate, pg across the reference and its copies} 3325 195 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 380 0 0 {name=Cwire_ncp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 350 0 0 {name=l159 lab=ncp}
C {devices/lab_pin.sym} 3300 410 0 0 {name=l160 lab=vss}
T {wire estimate, ncp to the sink} 3325 335 0 0 0.2 0.2 {}
