* rawtide-synth analog core

.subckt rawtide_core ref_in clk_out div_out ref_clk bb_early
+ code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1
+ band0 band1 band2 band3 p0 p1 p2 p3 pump_enable hold ring_bypass
+ bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 bbtrim6 vdd vss

* reference path
xrefbuf ref_in ref_buf ref_clk vdd vss refbuf
xdtc ref_buf code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1 ref_dtc vdd vss dtc

* detectors
xpfd ref_dtc div_out up upb dn dnb vdd vss pfd
xbbpd ref_dtc div_out ref_clk bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 bbtrim6 bb_early vdd vss bbpd

* pump and filter
xcp up upb dn dnb ref_clk pump_enable ibias_cp vctrl vdd vss cp
xlpf vctrl vtune hold vpreset vdd vss lpf

* ring, divider and output; ring_bypass closes the ring's gate-filter bypass from reset to the logic's release
xvco vtune band0 band1 band2 band3 ibias_vco ring_bypass vco_out vdd vss vco
xdivider vco_out p0 p1 p2 p3 div_out vdd vss divider
xoutbuf vco_out clk_out vdd vss outbuf

* bias
xbias ibias_cp ibias_vco vpreset vdd vss bias

* wire estimates between blocks
cw_ref_buf ref_buf vss 5f
cw_ref_dtc ref_dtc vss 8f
cw_ref_clk ref_clk vss 15f
cw_div_out div_out vss 8f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 10f
cw_vtune vtune vss 10f
cw_vco_out vco_out vss 8f
cw_ibias_cp ibias_cp vss 10f
cw_ibias_vco ibias_vco vss 10f
cw_vpreset vpreset vss 10f
.ends
