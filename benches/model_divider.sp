rawtide-synth model bench: divider chain at the ring's rate, delay from ring edge to div_out

.include $ROOT/spice/divider.spice

vsup vdd 0 {vdd}

* ring stand-in: a source behind two kit inverters sized like the ring's output inverter
vclk clock_source 0 pulse(0 {vdd} 0.2n 100p 100p {divider_period/2 - 100p} {divider_period})
xpclk1 clock_mid clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xnclk1 clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpclk2 vco_out clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xnclk2 vco_out clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

* the ring's other loads: its wire and the output buffer into the sampling load
cw_vco_out vco_out 0 8f
xoutbuf vco_out clk_out vdd 0 outbuf
csample clk_out 0 200f

* ratio 18, p = 2, from kit buffers of about 1 kOhm
rp0 p0 0 1k
rp1 p1 vdd 1k
rp2 p2 0 1k
rp3 p3 0 1k
xdivider vco_out p0 p1 p2 p3 div_out vdd 0 divider

* div_out's loads: the detector, the bbpd (added by the bench) and the logic's buffer
cw_div_out div_out 0 8f
rref ref_dtc 0 1k
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd
cload_logic div_out 0 5f
cload_up up 0 5f
cload_dn dn 0 5f

* KLU is faster than the default solver on this deck.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The bench sets the parameter divider_period and composes divider_step and divider_stop
* in the const plot.
let step = divider_step[0]
let stop = divider_stop[0]
tran $&step $&stop 0 $&step
wrdata divider_wave.txt v(vco_out) v(div_out) v(xdivider.rx) v(xdivider.q1) v(xdivider.ry) v(xdivider.rz) v(xdivider.rzb)
.endc
.end
