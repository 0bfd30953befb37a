v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1600 -900 0 0 {name=p1 lab=vtune}
C {devices/ipin.sym} -1600 -880 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -1600 -860 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -1600 -840 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -1600 -820 0 0 {name=p5 lab=band3}
C {devices/iopin.sym} -1600 -800 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -1500 -800 0 0 {name=p10 lab=bypass}
C {devices/opin.sym} -1600 -780 0 0 {name=p7 lab=vco_out}
C {devices/iopin.sym} -1600 -760 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1600 -740 0 0 {name=p9 lab=vss}
T {reference} -1400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -600 0 0 {name=MPBIAS W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ibias diode, 20 uA; feeds the error amplifier, start-up and the small biases} -1255 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1280 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1320 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -1280 -570 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -1280 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {vco_ref.sym} -1100 -300 0 0 {name=xref}
T {bandgap current, PTAT and CTAT parts} -1200 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1240 -320 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -1240 -300 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1240 -280 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -960 -320 0 1 {name=l8 sig_type=std_logic lab=pg}
T {ring current} -500 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -600 0 0 {name=MPFIX W=352 L=2 nf=44 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fixed share, 44 units of the reference branch} -355 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l10 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l11 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fixed share's gate filter} -1300 -1760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1300 -1600 0 0 {name=RFILT1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {4 MOhm in eight segments; with the 28 pF a pole near 1.4 kHz} -1275 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1300 -1630 0 0 {name=l301 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -1300 -1570 0 0 {name=l302 sig_type=std_logic lab=filter1}
C {devices/lab_pin.sym} -1320 -1600 0 0 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 -1600 0 0 {name=RFILT2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -1075 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 -1630 0 0 {name=l304 sig_type=std_logic lab=filter1}
C {devices/lab_pin.sym} -1100 -1570 0 0 {name=l305 sig_type=std_logic lab=filter2}
C {devices/lab_pin.sym} -1120 -1600 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 -1600 0 0 {name=RFILT3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -875 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -1630 0 0 {name=l307 sig_type=std_logic lab=filter2}
C {devices/lab_pin.sym} -900 -1570 0 0 {name=l308 sig_type=std_logic lab=filter3}
C {devices/lab_pin.sym} -920 -1600 0 0 {name=l309 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -1600 0 0 {name=RFILT4 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -675 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 -1630 0 0 {name=l310 sig_type=std_logic lab=filter3}
C {devices/lab_pin.sym} -700 -1570 0 0 {name=l311 sig_type=std_logic lab=filter4}
C {devices/lab_pin.sym} -720 -1600 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 -1600 0 0 {name=RFILT5 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -475 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 -1630 0 0 {name=l313 sig_type=std_logic lab=filter4}
C {devices/lab_pin.sym} -500 -1570 0 0 {name=l314 sig_type=std_logic lab=filter5}
C {devices/lab_pin.sym} -520 -1600 0 0 {name=l315 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -1600 0 0 {name=RFILT6 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -275 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -1630 0 0 {name=l316 sig_type=std_logic lab=filter5}
C {devices/lab_pin.sym} -300 -1570 0 0 {name=l317 sig_type=std_logic lab=filter6}
C {devices/lab_pin.sym} -320 -1600 0 0 {name=l318 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -1600 0 0 {name=RFILT7 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} -75 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -1630 0 0 {name=l319 sig_type=std_logic lab=filter6}
C {devices/lab_pin.sym} -100 -1570 0 0 {name=l320 sig_type=std_logic lab=filter7}
C {devices/lab_pin.sym} -120 -1600 0 0 {name=l321 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -1600 0 0 {name=RFILT8 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RFILT1} 125 -1610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -1630 0 0 {name=l322 sig_type=std_logic lab=filter7}
C {devices/lab_pin.sym} 100 -1570 0 0 {name=l323 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 80 -1600 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -1400 0 0 {name=CFILT1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF to vdd, so the gate follows supply steps} -1275 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1300 -1430 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1300 -1370 0 0 {name=l326 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -1400 0 0 {name=CFILT2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -1075 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 -1430 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1100 -1370 0 0 {name=l328 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -1400 0 0 {name=CFILT3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -875 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -1430 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -900 -1370 0 0 {name=l330 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -1400 0 0 {name=CFILT4 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -675 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 -1430 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -1370 0 0 {name=l332 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -1400 0 0 {name=CFILT5 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -475 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 -1430 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -1370 0 0 {name=l334 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -1400 0 0 {name=CFILT6 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -275 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -1430 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -1370 0 0 {name=l336 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -1400 0 0 {name=CFILT7 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CFILT1} -75 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -1430 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -1370 0 0 {name=l338 sig_type=std_logic lab=pg_filtered}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -1200 0 0 {name=CPG1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {8 pF to vdd on pg, the load that keeps the reference loop stable now that MPFIX sits behind the filter} -1275 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1300 -1230 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1300 -1170 0 0 {name=l401 sig_type=std_logic lab=pg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -1200 0 0 {name=CPG2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {as CPG1} -1075 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 -1230 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1100 -1170 0 0 {name=l403 sig_type=std_logic lab=pg}
T {filter bypass, closed by the logic's ring_bypass from reset to its release} 500 -2160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -2000 0 0 {name=MPLOGN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {inverter for the pfet half's gate; minimum, it drives one small gate} 645 -2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l600 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -2000 0 0 {name=l601 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 620 -1970 0 1 {name=l602 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 620 -2000 0 1 {name=l603 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -2000 0 0 {name=MNLOGN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MPLOGN} 945 -2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -2030 0 1 {name=l604 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 880 -2000 0 0 {name=l605 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 920 -1970 0 1 {name=l606 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -2000 0 1 {name=l607 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -2000 0 0 {name=MNLOGBYP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nfet half of the logic's bypass, as MNBYPASS} 1245 -2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -2030 0 1 {name=l608 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 -2000 0 0 {name=l609 sig_type=std_logic lab=bypass}
C {devices/lab_pin.sym} 1220 -1970 0 1 {name=l610 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1220 -2000 0 1 {name=l611 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -2000 0 0 {name=MPLOGBYP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet half of the logic's bypass, as MPBYPASS} 1545 -2010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -2030 0 1 {name=l612 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1480 -2000 0 0 {name=l613 sig_type=std_logic lab=bypass_n}
C {devices/lab_pin.sym} 1520 -1970 0 1 {name=l614 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 -2000 0 1 {name=l615 sig_type=std_logic lab=vdd}
T {second filter bypass, closed by a supply-ramp timer: it keeps the filter shorted after a fast ramp while the reference is still starting} 500 -1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1400 0 0 {name=CSTART model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF; lifts start with a supply ramp, and with MNLEAK sets how long the timer's bypass stays on} 625 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -1430 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -1370 0 0 {name=l227 sig_type=std_logic lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MNLEAK W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long copy of the sink diode, a fraction of a uA; the timer's bypass opens 9 to 13 us after a 1 us ramp at the three corners} 645 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l228 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l229 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1400 0 0 {name=MPSTARTN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start inverter; a strong pull-up holds start_n high, so the timer's bypass stays off while ngspice steps gmin towards the operating point} 945 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -1430 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -1400 0 0 {name=l233 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 920 -1370 0 1 {name=l234 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 920 -1400 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1200 0 0 {name=MNSTARTN W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, so start_n falls only while start is near vdd} 945 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l236 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l237 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1400 0 0 {name=MPSTARTB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second inverter, so the nfet half of the timer's bypass sees a full vdd gate} 1545 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -1430 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1400 0 0 {name=l502 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 1520 -1370 0 1 {name=l503 sig_type=std_logic lab=bypass_on}
C {devices/lab_pin.sym} 1520 -1400 0 1 {name=l504 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1200 0 0 {name=MNSTARTB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MPSTARTB} 1545 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l505 sig_type=std_logic lab=bypass_on}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l506 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l507 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l508 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1200 0 0 {name=MNBYPASS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nfet half of the timer's bypass; the pfet half alone barely conducts at ss, -40 C and 1.71 V, where pg sits at 0.73 V} 1245 -1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l509 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l510 sig_type=std_logic lab=bypass_on}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l511 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l512 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1400 0 0 {name=MPBYPASS W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet half of the timer's bypass; lvt for overdrive at pg's level} 1245 -1410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -1430 0 1 {name=l240 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l241 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 1220 -1370 0 1 {name=l242 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 -1400 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=MPFB W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3.7 uA into the follower, for the V-to-I's bandwidth} -355 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l20 sig_type=std_logic lab=vi_drive}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -100 0 0 {name=MNFOL W=320 L=0.5 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower deep in weak inversion, so vi_source clears the sink from about 0.45 V of vtune} -355 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l22 sig_type=std_logic lab=vi_drive}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l23 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l24 sig_type=std_logic lab=vi_source}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=MPFBK W=53 L=1.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {carries RC's current; L 1.5 sets its output conductance for a flat gain} -55 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l27 sig_type=std_logic lab=vi_drive}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l28 sig_type=std_logic lab=vi_source}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -600 0 0 {name=MPCTL W=59.36 L=1.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {control share, 1.12 times MPFBK; sized with it for 0.3 V of overdrive to keep vi_drive light} -55 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l31 sig_type=std_logic lab=vi_drive}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l32 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RC W=0.69 L=14.5 model=res_high_po spiceprefix=X mult=1}
T {7.4 kOhm; with MPCTL sets the gain} 225 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l34 sig_type=std_logic lab=vi_source}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 100 0 0 {name=MPSK W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2.5 uA for the sink} -55 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 70 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 100 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 130 0 1 {name=l39 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} -80 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MNSKD W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink diode} -55 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 270 0 1 {name=l41 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} -120 300 0 0 {name=l42 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} -80 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNSINK W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps MPFBK on at low vtune; long, so it saturates at 0.1 V} 245 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 1 {name=l45 sig_type=std_logic lab=vi_source}
C {devices/lab_pin.sym} 180 300 0 0 {name=l46 sig_type=std_logic lab=sink_bias}
C {devices/lab_pin.sym} 220 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CDEC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {holds vring over a cycle, 2 pF} 225 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l49 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 -600 0 0 {name=CWRING m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire estimate, vring across the three stages} 425 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l51 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {ring} -1400 500 0 0 0.4 0.4 {}
C {vco_stage.sym} -1200 900 0 0 {name=xstage1}
C {devices/lab_pin.sym} -1340 730 0 0 {name=l53 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} -1340 750 0 0 {name=l54 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} -1340 770 0 0 {name=l55 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} -1340 790 0 0 {name=l56 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} -1340 810 0 0 {name=l57 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} -1340 830 0 0 {name=l58 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} -1340 850 0 0 {name=l59 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} -1340 870 0 0 {name=l60 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} -1340 890 0 0 {name=l61 sig_type=std_logic lab=en8}
C {devices/lab_pin.sym} -1340 910 0 0 {name=l62 sig_type=std_logic lab=en9}
C {devices/lab_pin.sym} -1340 930 0 0 {name=l63 sig_type=std_logic lab=en10}
C {devices/lab_pin.sym} -1340 950 0 0 {name=l64 sig_type=std_logic lab=en11}
C {devices/lab_pin.sym} -1340 970 0 0 {name=l65 sig_type=std_logic lab=en12}
C {devices/lab_pin.sym} -1340 990 0 0 {name=l66 sig_type=std_logic lab=en13}
C {devices/lab_pin.sym} -1340 1010 0 0 {name=l67 sig_type=std_logic lab=en14}
C {devices/lab_pin.sym} -1340 1030 0 0 {name=l68 sig_type=std_logic lab=en15}
C {devices/lab_pin.sym} -1340 1050 0 0 {name=l69 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -1340 1070 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1060 730 0 1 {name=l71 sig_type=std_logic lab=ring1}
C {vco_stage.sym} -600 900 0 0 {name=xstage2}
C {devices/lab_pin.sym} -740 730 0 0 {name=l72 sig_type=std_logic lab=ring1}
C {devices/lab_pin.sym} -740 750 0 0 {name=l73 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} -740 770 0 0 {name=l74 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} -740 790 0 0 {name=l75 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} -740 810 0 0 {name=l76 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} -740 830 0 0 {name=l77 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} -740 850 0 0 {name=l78 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} -740 870 0 0 {name=l79 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} -740 890 0 0 {name=l80 sig_type=std_logic lab=en8}
C {devices/lab_pin.sym} -740 910 0 0 {name=l81 sig_type=std_logic lab=en9}
C {devices/lab_pin.sym} -740 930 0 0 {name=l82 sig_type=std_logic lab=en10}
C {devices/lab_pin.sym} -740 950 0 0 {name=l83 sig_type=std_logic lab=en11}
C {devices/lab_pin.sym} -740 970 0 0 {name=l84 sig_type=std_logic lab=en12}
C {devices/lab_pin.sym} -740 990 0 0 {name=l85 sig_type=std_logic lab=en13}
C {devices/lab_pin.sym} -740 1010 0 0 {name=l86 sig_type=std_logic lab=en14}
C {devices/lab_pin.sym} -740 1030 0 0 {name=l87 sig_type=std_logic lab=en15}
C {devices/lab_pin.sym} -740 1050 0 0 {name=l88 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -740 1070 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 730 0 1 {name=l90 sig_type=std_logic lab=ring2}
C {vco_stage.sym} 0 900 0 0 {name=xstage3}
C {devices/lab_pin.sym} -140 730 0 0 {name=l91 sig_type=std_logic lab=ring2}
C {devices/lab_pin.sym} -140 750 0 0 {name=l92 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} -140 770 0 0 {name=l93 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} -140 790 0 0 {name=l94 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} -140 810 0 0 {name=l95 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} -140 830 0 0 {name=l96 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} -140 850 0 0 {name=l97 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} -140 870 0 0 {name=l98 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} -140 890 0 0 {name=l99 sig_type=std_logic lab=en8}
C {devices/lab_pin.sym} -140 910 0 0 {name=l100 sig_type=std_logic lab=en9}
C {devices/lab_pin.sym} -140 930 0 0 {name=l101 sig_type=std_logic lab=en10}
C {devices/lab_pin.sym} -140 950 0 0 {name=l102 sig_type=std_logic lab=en11}
C {devices/lab_pin.sym} -140 970 0 0 {name=l103 sig_type=std_logic lab=en12}
C {devices/lab_pin.sym} -140 990 0 0 {name=l104 sig_type=std_logic lab=en13}
C {devices/lab_pin.sym} -140 1010 0 0 {name=l105 sig_type=std_logic lab=en14}
C {devices/lab_pin.sym} -140 1030 0 0 {name=l106 sig_type=std_logic lab=en15}
C {devices/lab_pin.sym} -140 1050 0 0 {name=l107 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -140 1070 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 730 0 1 {name=l109 sig_type=std_logic lab=ring3}
C {vco_decoder.sym} 800 900 0 0 {name=xdecoder}
T {band decoder} 700 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 760 0 0 {name=l110 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 660 780 0 0 {name=l111 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 660 800 0 0 {name=l112 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 660 820 0 0 {name=l113 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 660 840 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 860 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 760 0 1 {name=l116 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 940 780 0 1 {name=l117 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 940 800 0 1 {name=l118 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 940 820 0 1 {name=l119 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 940 840 0 1 {name=l120 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 940 860 0 1 {name=l121 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 940 880 0 1 {name=l122 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} 940 900 0 1 {name=l123 sig_type=std_logic lab=en8}
C {devices/lab_pin.sym} 940 920 0 1 {name=l124 sig_type=std_logic lab=en9}
C {devices/lab_pin.sym} 940 940 0 1 {name=l125 sig_type=std_logic lab=en10}
C {devices/lab_pin.sym} 940 960 0 1 {name=l126 sig_type=std_logic lab=en11}
C {devices/lab_pin.sym} 940 980 0 1 {name=l127 sig_type=std_logic lab=en12}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l128 sig_type=std_logic lab=en13}
C {devices/lab_pin.sym} 940 1020 0 1 {name=l129 sig_type=std_logic lab=en14}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l130 sig_type=std_logic lab=en15}
T {restorer} 1400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CCR model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {couples ring3 into the self-biased inverter, 20 fF} 1525 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l131 sig_type=std_logic lab=ring3}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l132 sig_type=std_logic lab=restorer_in}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=RFB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100 kOhm, biases the first inverter at its threshold} 1825 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l133 sig_type=std_logic lab=restorer_in}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l134 sig_type=std_logic lab=restorer_mid}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MRP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {first inverter, small to load ring3 lightly} 1545 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l137 sig_type=std_logic lab=restorer_in}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l138 sig_type=std_logic lab=restorer_mid}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the pfet, threshold near mid-supply} 1545 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l140 sig_type=std_logic lab=restorer_mid}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l141 sig_type=std_logic lab=restorer_in}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MRP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second inverter} 1845 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l145 sig_type=std_logic lab=restorer_mid}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l146 sig_type=std_logic lab=restorer_out}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MRN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MRP2} 1845 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l148 sig_type=std_logic lab=restorer_out}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l149 sig_type=std_logic lab=restorer_mid}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPOUT W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output driver for the divider's first cell and outbuf} 2145 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l153 sig_type=std_logic lab=restorer_out}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l154 sig_type=std_logic lab=vco_out}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MNOUT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as MPOUT} 2145 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l156 sig_type=std_logic lab=vco_out}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l157 sig_type=std_logic lab=restorer_out}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l159 sig_type=std_logic lab=vss}
