v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator: sensing node against the OTA output at the rising edge of ref_clk} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -160 0 0 {name=p1 lab=ref_clk}
C {devices/ipin.sym} -40 -140 0 0 {name=p2 lab=sense}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=dummy}
C {devices/ipin.sym} -40 -100 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -40 -80 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -40 -60 0 0 {name=p6 lab=reset}
C {devices/opin.sym} -40 -40 0 0 {name=p7 lab=reset_b}
C {devices/opin.sym} -40 -20 0 0 {name=p8 lab=decision}
C {devices/opin.sym} -40 0 0 0 {name=p9 lab=decision_b}
C {devices/iopin.sym} -40 20 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -40 40 0 0 {name=p11 lab=vss}
T {clock and reset delay} -40 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNCK1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l1 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l2 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 20 250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum load on ref_clk} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPCK1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 220 0 0 {name=l6 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 440 250 0 1 {name=l7 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 440 220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum load on ref_clk} 380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l9 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 820 220 0 0 {name=l10 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 860 250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives tail and precharge, 25 fF} 800 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MPCK2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l14 sig_type=std_logic lab=clock_b}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l15 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives tail and precharge, 25 fF} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNDL1 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l17 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l18 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {long channel, delays the rise of reset} 1640 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MPDL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l22 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l23 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {short, so the sensing window opens within 1 ns of ref_clk falling} 2060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNDL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {short, so the sensing window opens within 1 ns of ref_clk falling} -40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=MPDL2 W=0.84 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 440 450 0 1 {name=l31 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {long channel, delays the rise of reset} 380 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=MNDL3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 390 0 1 {name=l33 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 860 450 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 420 0 1 {name=l36 sig_type=std_logic lab=vss}
T {drives the reset pfet} 800 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 420 0 0 {name=MPDL3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l38 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l39 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {drives the reset pfet} 1220 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=MNDL4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l41 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l42 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l44 sig_type=std_logic lab=vss}
T {drives the reset nfet} 1640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 420 0 0 {name=MPDL4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l46 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l47 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drives the reset nfet} 2060 470 0 0 0.2 0.2 {}
T {preamplifier} -40 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MAN1 W=6 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 sig_type=std_logic lab=pre_tail_n}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=vss}
T {upper pair, 6 um2 against offset} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 780 0 0 {name=MAN2 W=6 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l53 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 400 780 0 0 {name=l54 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 440 810 0 1 {name=l55 sig_type=std_logic lab=pre_tail_n}
C {devices/lab_pin.sym} 440 780 0 1 {name=l56 sig_type=std_logic lab=vss}
T {upper pair, 6 um2 against offset} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MANT W=5.1 L=4.2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l57 sig_type=std_logic lab=pre_tail_n}
C {devices/lab_pin.sym} 820 780 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 810 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l60 sig_type=std_logic lab=vss}
T {10 uA tail, three sink fingers} 800 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=MAP1 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l61 sig_type=std_logic lab=pre_tail_p}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l62 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l63 sig_type=std_logic lab=fold_1}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {lower pair, 6 um2 against offset} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 780 0 0 {name=MAP2 W=6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l65 sig_type=std_logic lab=pre_tail_p}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l66 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l67 sig_type=std_logic lab=fold_2}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {lower pair, 6 um2 against offset} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MAPT W=9.2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l71 sig_type=std_logic lab=pre_tail_p}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {10 uA tail, one source finger} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MAF1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 950 0 1 {name=l73 sig_type=std_logic lab=fold_1}
C {devices/lab_pin.sym} -20 980 0 0 {name=l74 sig_type=std_logic lab=fold_1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=vss}
T {load of the lower pair, 4 um2 against offset} -40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=MAF2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 950 0 1 {name=l77 sig_type=std_logic lab=fold_2}
C {devices/lab_pin.sym} 400 980 0 0 {name=l78 sig_type=std_logic lab=fold_2}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 980 0 1 {name=l80 sig_type=std_logic lab=vss}
T {load of the lower pair, 4 um2 against offset} 380 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=MAF1C W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 950 0 1 {name=l81 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 820 980 0 0 {name=l82 sig_type=std_logic lab=fold_1}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 980 0 1 {name=l84 sig_type=std_logic lab=vss}
T {folds the lower pair onto the outputs, 4 um2 against offset} 800 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 980 0 0 {name=MAF2C W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l85 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l86 sig_type=std_logic lab=fold_2}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l88 sig_type=std_logic lab=vss}
T {folds the lower pair onto the outputs, 4 um2 against offset} 1220 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 980 0 0 {name=MAL1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 950 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 980 0 0 {name=l90 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l91 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1700 980 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {long lvt diode load, gain 2.4 at vctrl = 0.4 V, outputs near 0.8 V} 1640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 980 0 0 {name=MAL2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 980 0 0 {name=l94 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l95 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2120 980 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {long lvt diode load, gain 2.4 at vctrl = 0.4 V, outputs near 0.8 V} 2060 1030 0 0 0.2 0.2 {}
T {StrongARM} -40 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=M1 W=4 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l97 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l98 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l100 sig_type=std_logic lab=vss}
T {input pair, 2.4 um2 against offset} -40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1340 0 0 {name=M2 W=4 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l101 sig_type=std_logic lab=node_q}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l102 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 1340 0 1 {name=l104 sig_type=std_logic lab=vss}
T {input pair, 2.4 um2 against offset} 380 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1340 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l105 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l106 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l108 sig_type=std_logic lab=vss}
T {tail switch} 800 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1340 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l109 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1240 1340 0 0 {name=l110 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l111 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} 1280 1340 0 1 {name=l112 sig_type=std_logic lab=vss}
T {latch} 1220 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1340 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l113 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1660 1340 0 0 {name=l114 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l115 sig_type=std_logic lab=node_q}
C {devices/lab_pin.sym} 1700 1340 0 1 {name=l116 sig_type=std_logic lab=vss}
T {latch} 1640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1340 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1340 0 0 {name=l118 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l119 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2120 1340 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {latch} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l122 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l123 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {latch} -40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l126 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l127 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {precharge} 380 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l130 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l131 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {precharge} 800 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l134 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l135 sig_type=std_logic lab=node_p}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {precharge} 1220 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1540 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l138 sig_type=std_logic lab=clock}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l139 sig_type=std_logic lab=node_q}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {precharge} 1640 1590 0 0 0.2 0.2 {}
T {decision latch} -40 1790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNOA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l141 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l142 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {equal loads on both outputs} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1900 0 0 {name=MPOA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l146 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l147 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {equal loads on both outputs} 380 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1900 0 0 {name=MNOB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l149 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l150 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l152 sig_type=std_logic lab=vss}
T {equal loads on both outputs} 800 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1900 0 0 {name=MPOB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l154 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l155 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {equal loads on both outputs} 1220 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1900 0 0 {name=MNLAA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1870 0 1 {name=l157 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 1660 1900 0 0 {name=l158 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1900 0 1 {name=l160 sig_type=std_logic lab=vss}
T {minimum} 1640 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1900 0 0 {name=MNLAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1870 0 1 {name=l161 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l162 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1900 0 1 {name=l164 sig_type=std_logic lab=vss}
T {minimum} 2060 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPLAA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l165 sig_type=std_logic lab=latch_a}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l166 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l167 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {series pair, twice minimum} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2100 0 0 {name=MPLAB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2070 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l170 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l171 sig_type=std_logic lab=latch_a}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {series pair, twice minimum} 380 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MNLBA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2070 0 1 {name=l173 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l174 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l176 sig_type=std_logic lab=vss}
T {minimum} 800 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2100 0 0 {name=MNLBB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=l177 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l178 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=l180 sig_type=std_logic lab=vss}
T {minimum} 1220 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2100 0 0 {name=MPLBA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 2070 0 1 {name=l181 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l182 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l183 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 1700 2100 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {series pair, twice minimum} 1640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MPLBB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l186 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l187 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {series pair, twice minimum} 2060 2150 0 0 0.2 0.2 {}
