v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain OTA, complementary inputs for 0.4 to 1.3 V} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -160 0 0 {name=p1 lab=inp}
C {devices/opin.sym} -40 -140 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -40 -100 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -40 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -40 -60 0 0 {name=p6 lab=vss}
T {input pairs} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=fold_n1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {upper pair, 10 um2 for offset} -40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 120 0 0 {name=MN2 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 90 0 1 {name=l5 sig_type=std_logic lab=fold_n2}
C {devices/lab_pin.sym} 400 120 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 150 0 1 {name=l7 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 440 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {upper pair, 10 um2 for offset} 380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 120 0 0 {name=MNT W=5.1 L=4.2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 820 120 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA tail, three sink fingers} 800 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 120 0 0 {name=MP1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l13 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l15 sig_type=std_logic lab=fold_p1}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lower pair, 10 um2 for offset} 1220 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 120 0 0 {name=MP2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l17 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l19 sig_type=std_logic lab=fold_p2}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lower pair, 10 um2 for offset} 1640 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 120 0 0 {name=MPT W=9.2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l23 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA tail, one source finger} 2060 170 0 0 0.2 0.2 {}
T {loads and sum} -40 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPA1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 sig_type=std_logic lab=fold_n1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 sig_type=std_logic lab=fold_n1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lvt load keeps the upper pair saturated at 1.3 V} -40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 480 0 0 {name=MPA2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 480 0 0 {name=l30 sig_type=std_logic lab=fold_n2}
C {devices/lab_pin.sym} 440 510 0 1 {name=l31 sig_type=std_logic lab=fold_n2}
C {devices/lab_pin.sym} 440 480 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {lvt load keeps the upper pair saturated at 1.3 V} 380 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 480 0 0 {name=MPA1C W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l34 sig_type=std_logic lab=fold_n1}
C {devices/lab_pin.sym} 860 510 0 1 {name=l35 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 860 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {copy of its load} 800 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 480 0 0 {name=MPA2C W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l38 sig_type=std_logic lab=fold_n2}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {copy of its load} 1220 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MNC1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l41 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l42 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {turnaround diode} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MNC1C W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l46 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {copy of the turnaround} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MNB1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 650 0 1 {name=l49 sig_type=std_logic lab=fold_p1}
C {devices/lab_pin.sym} -20 680 0 0 {name=l50 sig_type=std_logic lab=fold_p1}
C {devices/lab_pin.sym} 20 710 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 680 0 1 {name=l52 sig_type=std_logic lab=vss}
T {load of the lower pair} -40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 680 0 0 {name=MNB2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 650 0 1 {name=l53 sig_type=std_logic lab=fold_p2}
C {devices/lab_pin.sym} 400 680 0 0 {name=l54 sig_type=std_logic lab=fold_p2}
C {devices/lab_pin.sym} 440 710 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 680 0 1 {name=l56 sig_type=std_logic lab=vss}
T {load of the lower pair} 380 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 680 0 0 {name=MNB1C W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 650 0 1 {name=l57 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 820 680 0 0 {name=l58 sig_type=std_logic lab=fold_p1}
C {devices/lab_pin.sym} 860 710 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 680 0 1 {name=l60 sig_type=std_logic lab=vss}
T {copy of its load} 800 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 680 0 0 {name=MNB2C W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l62 sig_type=std_logic lab=fold_p2}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l64 sig_type=std_logic lab=vss}
T {copy of its load} 1220 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 680 0 0 {name=MPC2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 680 0 0 {name=l66 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 1700 710 0 1 {name=l67 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 1700 680 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {turnaround diode} 1640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 680 0 0 {name=MPC2C W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l70 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 2120 710 0 1 {name=l71 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {copy of the turnaround} 2060 730 0 0 0.2 0.2 {}
T {output stage} -40 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPO W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {sources 240 uA at 1.3 V} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MNO W=71.4 L=4.2 nf=42 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l80 sig_type=std_logic lab=vss}
T {140 uA class-A sink, saturated at 0.4 V} 380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1040 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l81 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l82 sig_type=std_logic lab=out}
T {1 pF Miller, 50 degrees at 100 uA into the output} 800 1090 0 0 0.2 0.2 {}
