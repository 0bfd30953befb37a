v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump with replica trim} -40 -260 0 0 0.4 0.4 {}
T {The replica, sensing capacitor and mismatch-current mirror follow 'A Design of an Automatic Current Correcting
Charge-Pump using Replica Charge Pump with Current Mismatch Detection', section II.2. Here the clocked
comparator steps an integrator by about 0.06 % of Icp a cycle instead of copying the error current.} -40 -215 0 0 0.25 0.25 {}
C {devices/ipin.sym} -40 -160 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -40 -140 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -40 -100 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -40 -80 0 0 {name=p5 lab=ref_clk}
C {devices/ipin.sym} -40 -60 0 0 {name=p6 lab=pump_enable}
C {devices/iopin.sym} -40 -40 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -40 -20 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} -40 0 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -40 20 0 0 {name=p10 lab=vss}
T {bias} -40 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MB1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {port diode, lvt holds ibias near 0.9 V} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=MB2 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {four copies of the port diode, 40 uA} 380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MB3 W=20.4 L=4.2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {40 uA diode, 86 um2 of the sinks' fingers} 800 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MB4 W=20.4 L=4.2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {40 uA into the source diode} 1220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MB5 W=36.8 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {source diode, four fingers of the source} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CDUM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l21 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l22 sig_type=std_logic lab=vss}
T {0.46 pF holds the dummy node through steering edges} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CBP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1 pF keeps edges off the source gates} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=CBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1 pF keeps edges off the sink gates} 380 450 0 0 0.2 0.2 {}
T {pump, replica, comparator, trim and OTA} -40 1210 0 0 0.3 0.3 {}
C {cp_main.sym} 200 1320 0 0 {name=XMAIN}
C {devices/lab_pin.sym} 50 1250 0 0 {name=l47 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 50 1270 0 0 {name=l48 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 50 1290 0 0 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 50 1310 0 0 {name=l50 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 50 1330 0 0 {name=l51 sig_type=std_logic lab=pump_enable}
C {devices/lab_pin.sym} 50 1350 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 50 1370 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 50 1390 0 0 {name=l54 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 350 1290 0 1 {name=l55 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 350 1310 0 1 {name=l56 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 350 1330 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 1350 0 1 {name=l58 sig_type=std_logic lab=vss}
C {cp_replica.sym} 900 1320 0 0 {name=XREPLICA}
C {devices/lab_pin.sym} 750 1280 0 0 {name=l59 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 750 1300 0 0 {name=l60 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 750 1320 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 750 1340 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 750 1360 0 0 {name=l63 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 1050 1290 0 1 {name=l64 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1050 1310 0 1 {name=l65 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1050 1330 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 1350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {cp_comparator.sym} 200 1620 0 0 {name=XCOMPARATOR}
C {devices/lab_pin.sym} 50 1580 0 0 {name=l68 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 50 1600 0 0 {name=l69 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 50 1620 0 0 {name=l70 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 50 1640 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 50 1660 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 350 1570 0 1 {name=l73 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 350 1590 0 1 {name=l74 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 350 1610 0 1 {name=l75 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 350 1630 0 1 {name=l76 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 350 1650 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 1670 0 1 {name=l78 sig_type=std_logic lab=vss}
C {cp_trim.sym} 900 1620 0 0 {name=XTRIM}
C {devices/lab_pin.sym} 750 1590 0 0 {name=l79 sig_type=std_logic lab=decision}
C {devices/lab_pin.sym} 750 1610 0 0 {name=l80 sig_type=std_logic lab=decision_b}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 750 1650 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1050 1600 0 1 {name=l83 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 1050 1620 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 1640 0 1 {name=l85 sig_type=std_logic lab=vss}
C {cp_ota.sym} 200 1920 0 0 {name=XOTA}
C {devices/lab_pin.sym} 50 1900 0 0 {name=l86 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 50 1920 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 50 1940 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 350 1900 0 1 {name=l89 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 350 1920 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 1940 0 1 {name=l91 sig_type=std_logic lab=vss}
