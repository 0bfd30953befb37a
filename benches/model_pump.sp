rawtide-synth model bench: pump and detector in lock-like cycles, trim released near its balance

* supply and bias, the ring's input diode on the bias cell's other output
vsup vdd 0 {vdd}
xbias ibias_cp ibias_vco vpreset vdd 0 bias
xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* aligned detector inputs at 50 MHz, each shaped by two kit inverters like a real driver
vref ref_src 0 pulse(0 {vdd} 3.5n 60p 60p 9.94n 20n)
vdiv div_src 0 pulse(0 {vdd} 3.5n 60p 60p 9.94n 20n)
xpref1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref2 ref_dtc ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref2 ref_dtc ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv1 div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv1 div_mid div_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv2 div_out div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv2 div_out div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd

* ref_clk comes before ref_dtc by about the DTC's delay
vclk clk_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
xpclk1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpclk2 ref_clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk2 ref_clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
venable enable_src 0 {vdd}
renable enable_src pump_enable 1k

xcp up upb dn dnb ref_clk pump_enable ibias_cp vctrl vdd 0 cp
vvctrl vctrl 0 0.85

* wire estimates, as between the blocks of the core
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f
cw_ref_dtc ref_dtc 0 8f
cw_div_out div_out 0 8f
cw_ref_clk ref_clk 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* The trim node is held at the static balance until 1 ns, so the trim loop starts next to
* its own settling point rather than walking there over a hundred cycles.
vtrim_force trim_force 0 0.9
strim trim_force xcp.trim hold_trim 0 trim_switch
.model trim_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12
vhold_trim hold_trim 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* KLU halves the run time of this deck against the default solver.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The bench composes pump_vctrl, pump_trim and pump_stop in the const plot.
alter vvctrl dc = pump_vctrl[0]
alter vtrim_force dc = pump_trim[0]
let stop = pump_stop[0]
tran 100p $&stop 0 100p
let i_vctrl = i(vvctrl)
let trim = v(xcp.trim)
let clock = v(ref_clk)
let up_wave = v(up)
let dn_wave = v(dn)
let reference = v(ref_dtc)
wrdata pump_tran.txt i_vctrl trim clock up_wave dn_wave reference v(div_out) v(xpfd.ref_b) v(xpfd.ref_set) v(xpfd.up_n) v(xpfd.up_i) v(xpfd.up_mid)
.endc
.end
