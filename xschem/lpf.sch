v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vctrl lab=vctrl}
C {devices/opin.sym} -400 -370 0 0 {name=p_vtune lab=vtune}
C {devices/ipin.sym} -400 -340 0 0 {name=p_hold lab=hold}
C {devices/ipin.sym} -400 -310 0 0 {name=p_vpreset lab=vpreset}
C {devices/iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p_vss lab=vss}
T {Third-order loop filter with preset switch} -420 -520 0 0 0.4 0.4 {}
T {Every MIM has its bottom plate (c1, metal 3) on vss, so the plate with the large parasitic to substrate
is shorted and substrate noise stays off zero, vctrl and vtune. Top plates (c0) take the filter nodes.} -420 -470 0 0 0.25 0.25 {}
T {zero} 0 -140 0 0 0.3 0.3 {}
T {C1 is 59 units of 1.82 pF, 108 pF for the zero at 170 kHz with R1.
30 um is the largest side the kit draws for one MIM.} 300 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 -40 0 0 {name=R1 W=1.41 L=36.69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l3 lab=vss}
T {R1 8.74 kOhm centres the bandwidth near 1 MHz over the corners and ratios (model bench), 1.41 um wide (a kit width)} 65 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 120 0 0 {name=C1_0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 90 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 40 150 0 0 {name=l5 lab=vss}
T {C1 unit, 30 um kit limit} 65 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 0 {name=l6 lab=zero}
C {devices/lab_pin.sym} 300 150 0 0 {name=l7 lab=vss}
T {C1 unit, 30 um kit limit} 325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 120 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 0 {name=l8 lab=zero}
C {devices/lab_pin.sym} 560 150 0 0 {name=l9 lab=vss}
T {C1 unit, 30 um kit limit} 585 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l10 lab=zero}
C {devices/lab_pin.sym} 820 150 0 0 {name=l11 lab=vss}
T {C1 unit, 30 um kit limit} 845 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 120 0 0 {name=C1_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l12 lab=zero}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l13 lab=vss}
T {C1 unit, 30 um kit limit} 1105 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 120 0 0 {name=C1_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 90 0 0 {name=l14 lab=zero}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l15 lab=vss}
T {C1 unit, 30 um kit limit} 1365 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 260 0 0 {name=C1_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 230 0 0 {name=l16 lab=zero}
C {devices/lab_pin.sym} 40 290 0 0 {name=l17 lab=vss}
T {C1 unit, 30 um kit limit} 65 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C1_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l18 lab=zero}
C {devices/lab_pin.sym} 300 290 0 0 {name=l19 lab=vss}
T {C1 unit, 30 um kit limit} 325 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C1_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l20 lab=zero}
C {devices/lab_pin.sym} 560 290 0 0 {name=l21 lab=vss}
T {C1 unit, 30 um kit limit} 585 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=C1_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l22 lab=zero}
C {devices/lab_pin.sym} 820 290 0 0 {name=l23 lab=vss}
T {C1 unit, 30 um kit limit} 845 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 260 0 0 {name=C1_10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l24 lab=zero}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l25 lab=vss}
T {C1 unit, 30 um kit limit} 1105 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 260 0 0 {name=C1_11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l26 lab=zero}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l27 lab=vss}
T {C1 unit, 30 um kit limit} 1365 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 400 0 0 {name=C1_12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 370 0 0 {name=l28 lab=zero}
C {devices/lab_pin.sym} 40 430 0 0 {name=l29 lab=vss}
T {C1 unit, 30 um kit limit} 65 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C1_13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l30 lab=zero}
C {devices/lab_pin.sym} 300 430 0 0 {name=l31 lab=vss}
T {C1 unit, 30 um kit limit} 325 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=C1_14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 0 {name=l32 lab=zero}
C {devices/lab_pin.sym} 560 430 0 0 {name=l33 lab=vss}
T {C1 unit, 30 um kit limit} 585 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 400 0 0 {name=C1_15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l34 lab=zero}
C {devices/lab_pin.sym} 820 430 0 0 {name=l35 lab=vss}
T {C1 unit, 30 um kit limit} 845 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 400 0 0 {name=C1_16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l36 lab=zero}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l37 lab=vss}
T {C1 unit, 30 um kit limit} 1105 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 400 0 0 {name=C1_17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l38 lab=zero}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l39 lab=vss}
T {C1 unit, 30 um kit limit} 1365 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 540 0 0 {name=C1_18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 510 0 0 {name=l40 lab=zero}
C {devices/lab_pin.sym} 40 570 0 0 {name=l41 lab=vss}
T {C1 unit, 30 um kit limit} 65 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 540 0 0 {name=C1_19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l42 lab=zero}
C {devices/lab_pin.sym} 300 570 0 0 {name=l43 lab=vss}
T {C1 unit, 30 um kit limit} 325 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 540 0 0 {name=C1_20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 510 0 0 {name=l44 lab=zero}
C {devices/lab_pin.sym} 560 570 0 0 {name=l45 lab=vss}
T {C1 unit, 30 um kit limit} 585 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 540 0 0 {name=C1_21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l46 lab=zero}
C {devices/lab_pin.sym} 820 570 0 0 {name=l47 lab=vss}
T {C1 unit, 30 um kit limit} 845 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 540 0 0 {name=C1_22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l48 lab=zero}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l49 lab=vss}
T {C1 unit, 30 um kit limit} 1105 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 540 0 0 {name=C1_23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 510 0 0 {name=l50 lab=zero}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l51 lab=vss}
T {C1 unit, 30 um kit limit} 1365 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 680 0 0 {name=C1_24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 650 0 0 {name=l52 lab=zero}
C {devices/lab_pin.sym} 40 710 0 0 {name=l53 lab=vss}
T {C1 unit, 30 um kit limit} 65 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 680 0 0 {name=C1_25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 650 0 0 {name=l54 lab=zero}
C {devices/lab_pin.sym} 300 710 0 0 {name=l55 lab=vss}
T {C1 unit, 30 um kit limit} 325 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 680 0 0 {name=C1_26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 650 0 0 {name=l56 lab=zero}
C {devices/lab_pin.sym} 560 710 0 0 {name=l57 lab=vss}
T {C1 unit, 30 um kit limit} 585 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 680 0 0 {name=C1_27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 0 {name=l58 lab=zero}
C {devices/lab_pin.sym} 820 710 0 0 {name=l59 lab=vss}
T {C1 unit, 30 um kit limit} 845 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 680 0 0 {name=C1_28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l60 lab=zero}
C {devices/lab_pin.sym} 1080 710 0 0 {name=l61 lab=vss}
T {C1 unit, 30 um kit limit} 1105 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 680 0 0 {name=C1_29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 650 0 0 {name=l62 lab=zero}
C {devices/lab_pin.sym} 1340 710 0 0 {name=l63 lab=vss}
T {C1 unit, 30 um kit limit} 1365 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 820 0 0 {name=C1_30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 790 0 0 {name=l64 lab=zero}
C {devices/lab_pin.sym} 40 850 0 0 {name=l65 lab=vss}
T {C1 unit, 30 um kit limit} 65 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 820 0 0 {name=C1_31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l66 lab=zero}
C {devices/lab_pin.sym} 300 850 0 0 {name=l67 lab=vss}
T {C1 unit, 30 um kit limit} 325 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 820 0 0 {name=C1_32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 790 0 0 {name=l68 lab=zero}
C {devices/lab_pin.sym} 560 850 0 0 {name=l69 lab=vss}
T {C1 unit, 30 um kit limit} 585 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 820 0 0 {name=C1_33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 790 0 0 {name=l70 lab=zero}
C {devices/lab_pin.sym} 820 850 0 0 {name=l71 lab=vss}
T {C1 unit, 30 um kit limit} 845 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 820 0 0 {name=C1_34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 790 0 0 {name=l200 lab=zero}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l201 lab=vss}
T {C1 unit, 30 um kit limit} 1105 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 820 0 0 {name=C1_35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 790 0 0 {name=l202 lab=zero}
C {devices/lab_pin.sym} 1340 850 0 0 {name=l203 lab=vss}
T {C1 unit, 30 um kit limit} 1365 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 960 0 0 {name=C1_36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 930 0 0 {name=l204 lab=zero}
C {devices/lab_pin.sym} 40 990 0 0 {name=l205 lab=vss}
T {C1 unit, 30 um kit limit} 65 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 960 0 0 {name=C1_37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 930 0 0 {name=l206 lab=zero}
C {devices/lab_pin.sym} 300 990 0 0 {name=l207 lab=vss}
T {C1 unit, 30 um kit limit} 325 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 960 0 0 {name=C1_38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 0 {name=l208 lab=zero}
C {devices/lab_pin.sym} 560 990 0 0 {name=l209 lab=vss}
T {C1 unit, 30 um kit limit} 585 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 960 0 0 {name=C1_39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l210 lab=zero}
C {devices/lab_pin.sym} 820 990 0 0 {name=l211 lab=vss}
T {C1 unit, 30 um kit limit} 845 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 960 0 0 {name=C1_40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l212 lab=zero}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l213 lab=vss}
T {C1 unit, 30 um kit limit} 1105 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 960 0 0 {name=C1_41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 930 0 0 {name=l214 lab=zero}
C {devices/lab_pin.sym} 1340 990 0 0 {name=l215 lab=vss}
T {C1 unit, 30 um kit limit} 1365 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1100 0 0 {name=C1_42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1070 0 0 {name=l216 lab=zero}
C {devices/lab_pin.sym} 40 1130 0 0 {name=l217 lab=vss}
T {C1 unit, 30 um kit limit} 65 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C1_43 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l218 lab=zero}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l219 lab=vss}
T {C1 unit, 30 um kit limit} 325 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1100 0 0 {name=C1_44 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l220 lab=zero}
C {devices/lab_pin.sym} 560 1130 0 0 {name=l221 lab=vss}
T {C1 unit, 30 um kit limit} 585 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1100 0 0 {name=C1_45 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l222 lab=zero}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l223 lab=vss}
T {C1 unit, 30 um kit limit} 845 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1100 0 0 {name=C1_46 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l224 lab=zero}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l225 lab=vss}
T {C1 unit, 30 um kit limit} 1105 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1100 0 0 {name=C1_47 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1070 0 0 {name=l226 lab=zero}
C {devices/lab_pin.sym} 1340 1130 0 0 {name=l227 lab=vss}
T {C1 unit, 30 um kit limit} 1365 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1240 0 0 {name=C1_48 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1210 0 0 {name=l228 lab=zero}
C {devices/lab_pin.sym} 40 1270 0 0 {name=l229 lab=vss}
T {C1 unit, 30 um kit limit} 65 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1240 0 0 {name=C1_49 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l230 lab=zero}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l231 lab=vss}
T {C1 unit, 30 um kit limit} 325 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1240 0 0 {name=C1_50 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1210 0 0 {name=l232 lab=zero}
C {devices/lab_pin.sym} 560 1270 0 0 {name=l233 lab=vss}
T {C1 unit, 30 um kit limit} 585 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1240 0 0 {name=C1_51 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l234 lab=zero}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l235 lab=vss}
T {C1 unit, 30 um kit limit} 845 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1240 0 0 {name=C1_52 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1210 0 0 {name=l236 lab=zero}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l237 lab=vss}
T {C1 unit, 30 um kit limit} 1105 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1240 0 0 {name=C1_53 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1210 0 0 {name=l238 lab=zero}
C {devices/lab_pin.sym} 1340 1270 0 0 {name=l239 lab=vss}
T {C1 unit, 30 um kit limit} 1365 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1380 0 0 {name=C1_54 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1350 0 0 {name=l240 lab=zero}
C {devices/lab_pin.sym} 40 1410 0 0 {name=l241 lab=vss}
T {C1 unit, 30 um kit limit} 65 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1380 0 0 {name=C1_55 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1350 0 0 {name=l242 lab=zero}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l243 lab=vss}
T {C1 unit, 30 um kit limit} 325 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1380 0 0 {name=C1_56 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1350 0 0 {name=l244 lab=zero}
C {devices/lab_pin.sym} 560 1410 0 0 {name=l245 lab=vss}
T {C1 unit, 30 um kit limit} 585 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1380 0 0 {name=C1_57 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l246 lab=zero}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l247 lab=vss}
T {C1 unit, 30 um kit limit} 845 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1380 0 0 {name=C1_58 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l248 lab=zero}
C {devices/lab_pin.sym} 1080 1410 0 0 {name=l249 lab=vss}
T {C1 unit, 30 um kit limit} 1105 1335 0 0 0.2 0.2 {}
T {second pole} 1700 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -40 0 0 {name=C2_0 model=cap_mim_m3_1 W=30 L=10.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l72 lab=vctrl}
C {devices/lab_pin.sym} 1700 -10 0 0 {name=l73 lab=vss}
T {C2 half, two give 1.27 pF = C1/85, the most margin that 600 Ohm at 50 MHz allows} 1725 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C2_1 model=cap_mim_m3_1 W=30 L=10.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l74 lab=vctrl}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l75 lab=vss}
T {C2 half} 1725 55 0 0 0.2 0.2 {}
T {third pole} 2100 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -40 0 0 {name=R3 W=1.41 L=59.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l76 lab=vctrl}
C {devices/lab_pin.sym} 2100 -10 0 0 {name=l77 lab=vtune}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l78 lab=vss}
T {R3 14.1 kOhm, pole near 14 MHz with C3 and the ring's 0.3 pF input; a small C3 loads C2 less} 2125 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l79 lab=vtune}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l80 lab=vss}
T {C3 0.5 pF, kept above the ring gate so the gate moves the pole less than C3 does} 2125 55 0 0 0.2 0.2 {}
T {preset switch} 2600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -40 0 0 {name=Mpreset_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l81 lab=vctrl}
C {devices/lab_pin.sym} 2620 -10 0 0 {name=l82 lab=vpreset}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l83 lab=hold}
C {devices/lab_pin.sym} 2620 -40 0 0 {name=l84 lab=vss}
T {preset nfet, 4 um for about 1.4 kOhm with the pfet at mid-rail} 2645 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=Mpreset_p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l85 lab=vpreset}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l86 lab=vctrl}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l87 lab=hold_b}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l88 lab=vdd}
T {preset pfet, twice the nfet for equal strength at 0.85 V} 2645 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -40 0 0 {name=Mpreset_zero_n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l89 lab=zero}
C {devices/lab_pin.sym} 3020 -10 0 0 {name=l90 lab=vpreset}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l91 lab=hold}
C {devices/lab_pin.sym} 3020 -40 0 0 {name=l92 lab=vss}
T {second preset nfet, as Mpreset_n; charges C1 directly rather than through R1} 3045 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=Mpreset_zero_p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l93 lab=vpreset}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l94 lab=zero}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l95 lab=hold_b}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l96 lab=vdd}
T {second preset pfet, as Mpreset_p} 3045 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -40 0 0 {name=Mhold_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -70 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3420 -10 0 0 {name=l98 lab=hold_b}
C {devices/lab_pin.sym} 3380 -40 0 0 {name=l99 lab=hold}
C {devices/lab_pin.sym} 3420 -40 0 0 {name=l100 lab=vdd}
T {hold inverter, minimum size, drives the 16 um of preset pfet gate} 3445 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=Mhold_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l101 lab=hold_b}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l103 lab=hold}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l104 lab=vss}
T {hold inverter, minimum size} 3445 55 0 0 0.2 0.2 {}
T {wire estimates} 3800 -140 0 0 0.3 0.3 {}
C {devices/capa.sym} 3800 -40 0 0 {name=Cwire_zero m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 -70 0 0 {name=l105 lab=zero}
C {devices/lab_pin.sym} 3800 -10 0 0 {name=l106 lab=vss}
T {wire estimate, top plates of the C1 array} 3825 -85 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 100 0 0 {name=Cwire_vctrl m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l107 lab=vctrl}
C {devices/lab_pin.sym} 3800 130 0 0 {name=l108 lab=vss}
T {wire estimate, vctrl across the cell} 3825 55 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 240 0 0 {name=Cwire_vtune m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 210 0 0 {name=l109 lab=vtune}
C {devices/lab_pin.sym} 3800 270 0 0 {name=l110 lab=vss}
T {wire estimate, R3 to C3 and the port} 3825 195 0 0 0.2 0.2 {}
