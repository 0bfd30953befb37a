* rawtide-synth reference spur fixture: detector, pump and filter as in the analog core

* The bench sets reference_delay, divider_delay, lock_voltage and trim_preset.

* supply and bias
vsup vdd 0 {vdd}
xbias ibias_cp ibias_vco vpreset vdd 0 bias

* reference and divided clock at 50 MHz, each behind 50 Ohm and two kit inverters like a real driver
vref ref_source 0 pulse(0 {vdd} {reference_delay} 60p 60p 9.94n 20n)
rref ref_source ref_gate 50
xpref1 ref_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref1 ref_mid ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref2 ref_dtc ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref2 ref_dtc ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vdiv div_source 0 pulse(0 {vdd} {divider_delay} 60p 60p 9.94n 20n)
rdiv div_source div_gate 50
xpdiv1 div_mid div_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv1 div_mid div_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv2 div_out div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv2 div_out div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd

* ref_clk comes before ref_dtc by about the DTC's delay
vclk clk_source 0 pulse(0 {vdd} {reference_delay - 1.5n} 60p 60p 9.94n 20n)
rclk clk_source clk_gate 50
xpclk1 clk_mid clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk1 clk_mid clk_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpclk2 ref_clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk2 ref_clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
venable enable_source 0 {vdd}
renable enable_source pump_enable 1k

* pump into the filter through a meter, preset switch open
xcp up upb dn dnb ref_clk pump_enable ibias_cp pump_out vdd 0 cp
vmeter_pump pump_out vctrl 0
xlpf vctrl vtune hold vpreset vdd 0 lpf
rhold hold 0 1k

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
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f

* in lock: the filter at the lock voltage, the trim near its settled level, the detector idle
.ic v(vctrl)={lock_voltage} v(vtune)={lock_voltage} v(xlpf.zero)={lock_voltage} v(xcp.trim)={trim_preset}
.nodeset v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}

* The pump's charge a cycle is about 1 % of each pulse's charge. ngspice's default chgtol of
* 10 fC let it come out 0.5 fC (5 ps) off and vary from cycle to cycle, so every run here sets
* 1e-17, which holds it within about 0.03 fC of a run with a 2 ps step.
.option klu chgtol=1e-17
