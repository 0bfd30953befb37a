rawtide_ctrl in d_cosim from reset, reference and divided clock through kit buffers, outputs through kit buffers

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
vsup vdd 0 {vdd}

* clocks through buf_2 cells, the divided one 1.2 ns behind the reference as in lock
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vdiv div_src 0 pulse(0 {vdd} 11.2n 100p 100p 9.9n 20n)
xbuf_ref ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_2
xbuf_div div_src 0 0 vdd vdd div_clk sky130_fd_sc_hd__buf_2
cref ref_clk 0 5f
cdiv div_clk 0 5f

* rst_n starts high and is pulsed low, because a reset that is low from time zero gives Icarus
* no falling edge
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})

* inputs: reset, clocks, then bb_early and the register port held at 0
* in_low and in_high are both vdd/2, since a gap between them sends every edge through the
* unknown state, which Icarus counts as two rising edges.
ain [rst_n ref_clk div_clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_rst_n d_ref_clk d_div_clk d_bb_early
+ d_addr2 d_addr1 d_addr0 d_wdata31 d_wdata30 d_wdata29 d_wdata28 d_wdata27 d_wdata26 d_wdata25
+ d_wdata24 d_wdata23 d_wdata22 d_wdata21 d_wdata20 d_wdata19 d_wdata18 d_wdata17 d_wdata16 d_wdata15
+ d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5
+ d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* logic
* The testbench replaces the image path with an absolute one, which must be lowercase because
* ngspice lowercases .model strings. The 300 ps delay stands for the flops' clock-to-output.
actrl [d_rst_n d_ref_clk d_div_clk d_bb_early
+ d_addr2 d_addr1 d_addr0 d_wdata31 d_wdata30 d_wdata29 d_wdata28 d_wdata27 d_wdata26 d_wdata25
+ d_wdata24 d_wdata23 d_wdata22 d_wdata21 d_wdata20 d_wdata19 d_wdata18 d_wdata17 d_wdata16 d_wdata15
+ d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5
+ d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_write]
+ [d_rdata31 d_rdata30 d_rdata29 d_rdata28 d_rdata27 d_rdata26 d_rdata25 d_rdata24 d_rdata23 d_rdata22
+ d_rdata21 d_rdata20 d_rdata19 d_rdata18 d_rdata17 d_rdata16 d_rdata15 d_rdata14 d_rdata13 d_rdata12
+ d_rdata11 d_rdata10 d_rdata9 d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2
+ d_rdata1 d_rdata0 d_p3 d_p2 d_p1 d_p0 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_coarse1 d_coarse0 d_bbtrim6 d_bbtrim5 d_bbtrim4 d_bbtrim3 d_bbtrim2
+ d_bbtrim1 d_bbtrim0 d_band3 d_band2 d_band1 d_band0 d_pump_enable d_hold d_ring_bypass d_lock] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/rawtide_ctrl.vvp"] delay=300p

* outputs to the analog side, each through a buf_2 into a 5 fF wire estimate
aout [d_p3 d_p2 d_p1 d_p0 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_coarse1 d_coarse0 d_bbtrim6 d_bbtrim5 d_bbtrim4 d_bbtrim3 d_bbtrim2 d_bbtrim1 d_bbtrim0
+ d_band3 d_band2 d_band1 d_band0 d_pump_enable d_hold d_ring_bypass d_lock]
+ [b_p3 b_p2 b_p1 b_p0 b_code6 b_code5 b_code4 b_code3 b_code2 b_code1
+ b_code0 b_coarse1 b_coarse0 b_bbtrim6 b_bbtrim5 b_bbtrim4 b_bbtrim3 b_bbtrim2 b_bbtrim1 b_bbtrim0
+ b_band3 b_band2 b_band1 b_band0 b_pump_enable b_hold b_ring_bypass b_lock] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_p3 b_p3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_p2 b_p2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_p1 b_p1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_p0 b_p0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_code6 b_code6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf_code5 b_code5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 b_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 b_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 b_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 b_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 b_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_coarse1 b_coarse1 0 0 vdd vdd coarse1 sky130_fd_sc_hd__buf_2
xbuf_coarse0 b_coarse0 0 0 vdd vdd coarse0 sky130_fd_sc_hd__buf_2
xbuf_bbtrim6 b_bbtrim6 0 0 vdd vdd bbtrim6 sky130_fd_sc_hd__buf_2
xbuf_bbtrim5 b_bbtrim5 0 0 vdd vdd bbtrim5 sky130_fd_sc_hd__buf_2
xbuf_bbtrim4 b_bbtrim4 0 0 vdd vdd bbtrim4 sky130_fd_sc_hd__buf_2
xbuf_bbtrim3 b_bbtrim3 0 0 vdd vdd bbtrim3 sky130_fd_sc_hd__buf_2
xbuf_bbtrim2 b_bbtrim2 0 0 vdd vdd bbtrim2 sky130_fd_sc_hd__buf_2
xbuf_bbtrim1 b_bbtrim1 0 0 vdd vdd bbtrim1 sky130_fd_sc_hd__buf_2
xbuf_bbtrim0 b_bbtrim0 0 0 vdd vdd bbtrim0 sky130_fd_sc_hd__buf_2
xbuf_band3 b_band3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf_band2 b_band2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf_band1 b_band1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band0 b_band0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_pump_enable b_pump_enable 0 0 vdd vdd pump_enable sky130_fd_sc_hd__buf_2
xbuf_hold b_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_ring_bypass b_ring_bypass 0 0 vdd vdd ring_bypass sky130_fd_sc_hd__buf_2
xbuf_lock b_lock 0 0 vdd vdd lock sky130_fd_sc_hd__buf_2

cp3 p3 0 5f
cp2 p2 0 5f
cp1 p1 0 5f
cp0 p0 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ccoarse1 coarse1 0 5f
ccoarse0 coarse0 0 5f
cbbtrim6 bbtrim6 0 5f
cbbtrim5 bbtrim5 0 5f
cbbtrim4 bbtrim4 0 5f
cbbtrim3 bbtrim3 0 5f
cbbtrim2 bbtrim2 0 5f
cbbtrim1 bbtrim1 0 5f
cbbtrim0 bbtrim0 0 5f
cband3 band3 0 5f
cband2 band2 0 5f
cband1 band1 0 5f
cband0 band0 0 5f
cpump_enable pump_enable 0 5f
chold hold 0 5f
cring_bypass ring_bypass 0 5f
clock lock 0 5f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* A 10 ps step stops on a div_clk edge with "timestep too small" (d_cosim with buf_2 outputs), so
* we step by 20 ps.
tran 20p 300n
wrdata cosim_ctrl.txt v(ref_clk) v(div_clk)
+ v(p3) v(p2) v(p1) v(p0) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(coarse1) v(coarse0) v(bbtrim6) v(bbtrim5) v(bbtrim4) v(bbtrim3) v(bbtrim2)
+ v(bbtrim1) v(bbtrim0) v(band3) v(band2) v(band1) v(band0) v(pump_enable) v(hold) v(ring_bypass)
+ v(lock)
.endc

.end
