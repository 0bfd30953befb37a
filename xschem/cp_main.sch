v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Main pump: source and sink steered to vctrl or to the dummy node} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 -160 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -40 -140 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -40 -100 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -40 -80 0 0 {name=p5 lab=pump_enable}
C {devices/ipin.sym} -40 -60 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -40 -40 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -40 -20 0 0 {name=p8 lab=trim}
C {devices/iopin.sym} -40 0 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -40 20 0 0 {name=p10 lab=dummy}
C {devices/iopin.sym} -40 40 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -40 60 0 0 {name=p12 lab=vss}
T {steering logic} -40 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l1 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l2 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static, minimum} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MPEN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 210 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 240 0 0 {name=l6 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 440 270 0 1 {name=l7 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 440 240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {static, minimum} 380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MNSOA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 210 0 1 {name=l9 sig_type=std_logic lab=gate_source_out}
C {devices/lab_pin.sym} 820 240 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 860 270 0 1 {name=l11 sig_type=std_logic lab=nand_source}
C {devices/lab_pin.sym} 860 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {series pair, 4 um for the 60 fF switch gate} 800 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MNSOB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l13 sig_type=std_logic lab=nand_source}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l14 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {series pair, 4 um for the 60 fF switch gate} 1220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MPSOA W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l18 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l19 sig_type=std_logic lab=gate_source_out}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {60 fF switch gate in about 100 ps} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MPSOB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l22 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l23 sig_type=std_logic lab=gate_source_out}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {60 fF switch gate in about 100 ps} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNSDA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=gate_source_dummy}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {parallel pair} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MNSDB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l29 sig_type=std_logic lab=gate_source_dummy}
C {devices/lab_pin.sym} 400 440 0 0 {name=l30 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 440 470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {parallel pair} 380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MPSDA W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l33 sig_type=std_logic lab=nor_source}
C {devices/lab_pin.sym} 820 440 0 0 {name=l34 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 860 470 0 1 {name=l35 sig_type=std_logic lab=gate_source_dummy}
C {devices/lab_pin.sym} 860 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {series pair, 8 um for the rising edge} 800 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPSDB W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l38 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l39 sig_type=std_logic lab=nor_source}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {series pair, 8 um for the rising edge} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MNKOA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l41 sig_type=std_logic lab=gate_sink_out}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l42 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {parallel pair} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MNKOB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l45 sig_type=std_logic lab=gate_sink_out}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l46 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {parallel pair} 2060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPKOA W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=nor_sink}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=gate_sink_out}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {series pair, 8 um for the rising edge} -40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPKOB W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 610 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 640 0 0 {name=l54 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 440 670 0 1 {name=l55 sig_type=std_logic lab=nor_sink}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {series pair, 8 um for the rising edge} 380 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MNKDA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 610 0 1 {name=l57 sig_type=std_logic lab=gate_sink_dummy}
C {devices/lab_pin.sym} 820 640 0 0 {name=l58 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 670 0 1 {name=l59 sig_type=std_logic lab=nand_sink}
C {devices/lab_pin.sym} 860 640 0 1 {name=l60 sig_type=std_logic lab=vss}
T {series pair, same as the source side} 800 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MNKDB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l61 sig_type=std_logic lab=nand_sink}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l62 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {series pair, same as the source side} 1220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=MPKDA W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l66 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l67 sig_type=std_logic lab=gate_sink_dummy}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {same as the source side} 1640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MPKDB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l70 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l71 sig_type=std_logic lab=gate_sink_dummy}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {same as the source side} 2060 690 0 0 0.2 0.2 {}
T {source} -40 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSRC W=92 L=4 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l75 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {Icp 100 uA, 368 um2 for matching with the replica} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1000 0 0 {name=MSOUT W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 970 0 1 {name=l77 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l78 sig_type=std_logic lab=gate_source_out}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l79 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {lvt conducts at vctrl 0.4 V, 40 mV drop at 1.3 V} 380 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1000 0 0 {name=MSDUM W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 970 0 1 {name=l81 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l82 sig_type=std_logic lab=gate_source_dummy}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l83 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {equal to the vctrl switch} 800 1050 0 0 0.2 0.2 {}
T {sink} -40 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MSNK W=44.2 L=4.2 nf=26 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l85 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fixed part, 87% of Icp at mid-range, 186 um2 for matching} -40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1360 0 0 {name=MTRIM W=3 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l89 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 400 1360 0 0 {name=l90 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 440 1390 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1360 0 1 {name=l92 sig_type=std_logic lab=vss}
T {trim 0 to 25 uA over 0.5 to 1.1 V, 58 uS at mid-scale} 380 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1360 0 0 {name=MKOUT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l93 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l94 sig_type=std_logic lab=gate_sink_out}
C {devices/lab_pin.sym} 860 1390 0 1 {name=l95 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 860 1360 0 1 {name=l96 sig_type=std_logic lab=vss}
T {lvt conducts at vctrl 1.3 V, 30 mV drop at 0.4 V} 800 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1360 0 0 {name=MKDUM W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l97 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1240 1360 0 0 {name=l98 sig_type=std_logic lab=gate_sink_dummy}
C {devices/lab_pin.sym} 1280 1390 0 1 {name=l99 sig_type=std_logic lab=sink_drain}
C {devices/lab_pin.sym} 1280 1360 0 1 {name=l100 sig_type=std_logic lab=vss}
T {equal to the vctrl switch} 1220 1410 0 0 0.2 0.2 {}
