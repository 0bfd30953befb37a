v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -900 -680 0 0 {name=p2 lab=pg}
C {devices/iopin.sym} -900 -660 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -900 -640 0 0 {name=p4 lab=vss}
T {mirror} -700 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -600 0 0 {name=MPDIO W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror diode, one branch's current} -555 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -400 0 0 {name=MPA W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {branch A, L 2 for output resistance and flicker} -555 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -200 0 0 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {branch B, as MPA} -555 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MNDRIVE W=2.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sized for the Vgs of MN3, so the OTA's offset stays under 0.5 mV} -555 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -620 0 0 0 {name=l14 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} -580 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {core} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 -600 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one unit} 145 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 -300 0 0 {name=Q2_1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 145 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l20 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 350 -300 0 0 {name=Q2_2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 395 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l23 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 600 -300 0 0 {name=Q2_3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 645 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l26 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 850 -300 0 0 {name=Q2_4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 895 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l29 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1100 -300 0 0 {name=Q2_5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 1145 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l32 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1350 -300 0 0 {name=Q2_6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 1395 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -330 0 1 {name=l35 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -300 0 0 {name=Q2_7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 1645 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l38 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1850 -300 0 0 {name=Q2_8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {one of eight units, ln 8 of PTAT} 1895 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l41 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R2 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
T {PTAT share, 12.7 kOhm} 425 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l44 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l45 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 650 -600 0 0 {name=R1A W=1 L=220 model=res_high_po spiceprefix=X mult=1}
T {CTAT share, 72 kOhm; R1/R2 sets the current's slope} 675 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 650 -630 0 0 {name=l47 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 650 -570 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=R1B W=1 L=220 model=res_high_po spiceprefix=X mult=1}
T {as R1A} 925 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l50 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {error amplifier} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MPTAIL W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 uA from ibias; wide for headroom at -40 C} 145 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 400 0 0 {name=MP1 W=64 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, near weak inversion, low offset} 145 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 370 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 400 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 430 0 1 {name=l59 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MP2 W=64 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MP1} 445 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l62 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l63 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 420 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load diode} 145 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 570 0 1 {name=l65 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 80 600 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load} 445 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {dominant pole of the reference loop, 1 pF; 128 fF let the loop ring at ff_cold once pg carried its own 8 pF} 725 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 370 0 0 {name=l73 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 700 430 0 0 {name=l74 sig_type=std_logic lab=vss}
T {start-up} 1000 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MPSENSE W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy that lifts sense once the mirror conducts} 1145 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l76 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l77 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNSENSE W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, under 1 uA} 1145 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l79 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l80 sig_type=std_logic lab=start_bias}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=MPSB W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.6 uA bias for the pull-down} 1145 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l85 sig_type=std_logic lab=start_bias}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNSB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode of the pull-down's mirror} 1145 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l87 sig_type=std_logic lab=start_bias}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l88 sig_type=std_logic lab=start_bias}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MPSUS W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2.5 uA for the kick} 1445 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l93 sig_type=std_logic lab=start_source}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MPSTART W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {kicks branch A while sense is low} 1445 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l95 sig_type=std_logic lab=start_source}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l96 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l97 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l98 sig_type=std_logic lab=vdd}
