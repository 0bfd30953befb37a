* rawtide-synth IP top: analog core and the standard-cell buffers at the logic boundary

.subckt rawtide_top ref_in clk_out div_clk ref_clk_out bb_early_out
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_coarse0 d_coarse1
+ d_band0 d_band1 d_band2 d_band3 d_p0 d_p1 d_p2 d_p3 d_pump_enable d_hold d_ring_bypass
+ d_bbtrim0 d_bbtrim1 d_bbtrim2 d_bbtrim3 d_bbtrim4 d_bbtrim5 d_bbtrim6 vdd vss

xcore ref_in clk_out div_out ref_clk bb_early
+ code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1
+ band0 band1 band2 band3 p0 p1 p2 p3 pump_enable hold ring_bypass
+ bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 bbtrim6 vdd vss rawtide_core

* logic to analog
xbuf_code0 d_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 d_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 d_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 d_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 d_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code5 d_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_code6 d_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf_coarse0 d_coarse0 vss vss vdd vdd coarse0 sky130_fd_sc_hd__buf_2
xbuf_coarse1 d_coarse1 vss vss vdd vdd coarse1 sky130_fd_sc_hd__buf_2
xbuf_band0 d_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 d_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band2 d_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf_band3 d_band3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf_p0 d_p0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_p1 d_p1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_p2 d_p2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_p3 d_p3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_pump_enable d_pump_enable vss vss vdd vdd pump_enable sky130_fd_sc_hd__buf_2
xbuf_hold d_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_ring_bypass d_ring_bypass vss vss vdd vdd ring_bypass sky130_fd_sc_hd__buf_2
xbuf_bbtrim0 d_bbtrim0 vss vss vdd vdd bbtrim0 sky130_fd_sc_hd__buf_2
xbuf_bbtrim1 d_bbtrim1 vss vss vdd vdd bbtrim1 sky130_fd_sc_hd__buf_2
xbuf_bbtrim2 d_bbtrim2 vss vss vdd vdd bbtrim2 sky130_fd_sc_hd__buf_2
xbuf_bbtrim3 d_bbtrim3 vss vss vdd vdd bbtrim3 sky130_fd_sc_hd__buf_2
xbuf_bbtrim4 d_bbtrim4 vss vss vdd vdd bbtrim4 sky130_fd_sc_hd__buf_2
xbuf_bbtrim5 d_bbtrim5 vss vss vdd vdd bbtrim5 sky130_fd_sc_hd__buf_2
xbuf_bbtrim6 d_bbtrim6 vss vss vdd vdd bbtrim6 sky130_fd_sc_hd__buf_2

* analog to logic
xbuf_div_clk div_out vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
xbuf_ref_clk ref_clk vss vss vdd vdd ref_clk_out sky130_fd_sc_hd__buf_2
xbuf_bb_early bb_early vss vss vdd vdd bb_early_out sky130_fd_sc_hd__buf_2

* wire estimates, logic side
cw_div_clk div_clk vss 20f
cw_ref_clk_out ref_clk_out vss 20f
cw_bb_early_out bb_early_out vss 20f
.ends
