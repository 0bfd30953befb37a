v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica pump on the sensing capacitor} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -160 0 0 {name=p1 lab=reset}
C {devices/ipin.sym} -40 -140 0 0 {name=p2 lab=reset_b}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -40 -100 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -40 -80 0 0 {name=p5 lab=trim}
C {devices/iopin.sym} -40 -60 0 0 {name=p6 lab=dummy}
C {devices/opin.sym} -40 -40 0 0 {name=p7 lab=sense}
C {devices/iopin.sym} -40 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -40 0 0 0 {name=p9 lab=vss}
T {replica} -40 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MSRC W=92 L=4 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 210 0 1 {name=l3 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 20 180 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {copy of the main source} -40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 180 0 0 {name=MSW W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 150 0 1 {name=l5 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 400 180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 210 0 1 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 440 180 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {always on, copies the switch drop} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 0 {name=MSNK W=44.2 L=4.2 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 150 0 1 {name=l9 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 820 180 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 210 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of the main sink} 800 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 180 0 0 {name=MTRIM W=3 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l13 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l14 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of the main trim device} 1220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 180 0 0 {name=MKW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l17 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l19 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l20 sig_type=std_logic lab=vss}
T {always on, copies the switch drop} 1640 230 0 0 0.2 0.2 {}
T {sensing capacitor and reset} -40 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 540 0 0 {name=CSENSE model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 0 {name=l21 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 0 570 0 0 {name=l22 sig_type=std_logic lab=vss}
T {100 fF, 1 uA moves it 100 mV in 10 ns} -40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 540 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 510 0 1 {name=l23 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 400 540 0 0 {name=l24 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 440 570 0 1 {name=l25 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 440 540 0 1 {name=l26 sig_type=std_logic lab=vss}
T {reset at low vctrl, 1 um settles well within 9 ns} 380 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 540 0 0 {name=MRP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 510 0 1 {name=l27 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 820 540 0 0 {name=l28 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 860 570 0 1 {name=l29 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 860 540 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {reset at high vctrl, 1 um settles well within 9 ns} 800 590 0 0 0.2 0.2 {}
