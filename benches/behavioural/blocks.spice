* Behavioural stand-ins for the loop bench's swap runs; the product netlists never include this file

* Ring: its control voltage goes out on the global node beh_vtune to an XSPICE oscillator that,
* with the divider's stand-in in the logic image, gives div_out. vco_out is left idle. The curve is
* the settled ring's, so the gate filter's bypass input only takes a load.
.subckt vco_beh vtune band0 band1 band2 band3 ibias bypass vco_out vdd vss
etune beh_vtune 0 vtune vss 1
rout vco_out vss 1meg
rbias ibias vdd 60k
rbypass bypass vss 1meg
.ends

* Charge pump: up/dn levels to a current, Icp from the corner's pump run
.subckt cp_beh up upb dn dnb ref_clk pump_enable ibias vctrl vdd vss
bpump vctrl vss i = {beh_icp} * (v(dn) - v(up)) / {vdd} * (v(pump_enable) / {vdd})
rbias ibias vdd 120k
.ends

* Tri-state PFD with a fixed reset delay
.subckt pfd_beh ref_dtc div_out up upb dn dnb vdd vss
ain [ref_dtc div_out] [ref_d div_d] pfd_beh_in
aone one pfd_beh_one
aupff one ref_d null reset up_q upb_q pfd_beh_ff
adnff one div_d null reset dn_q dnb_q pfd_beh_ff
areset [up_q dn_q] reset pfd_beh_and
aout [up_q upb_q dn_q dnb_q] [up upb dn dnb] pfd_beh_out
.model pfd_beh_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_beh_one d_pullup(load=0)
.model pfd_beh_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12)
.model pfd_beh_and d_and(rise_delay=290e-12 fall_delay=20e-12)
.model pfd_beh_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends

* DTC: ramp-and-threshold delay, linear in the code, which is held while the reference is high
.subckt dtc_beh ref_buf code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1 ref_dtc vdd vss
bramp vss ramp i = v(ref_buf) > {vdd/2} ? 1e-3 : -1e-3 * v(ramp) / 0.01
cramp ramp vss 1p
bcode code vss v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)) / {vdd}
bhold vss held i = v(ref_buf) > {vdd/2} ? 0 : 1e-3 * (v(code) - v(held))
chold held vss 1p
bout dtc_drive vss v = {vdd} * 0.5 * (1 + tanh((v(ramp) - {beh_dtc_delay0} * 1e9 - v(held) * {beh_dtc_step} * 1e9) / 0.02))
rout dtc_drive ref_dtc 100
.ends

* Reference buffer: two soft limiters
.subckt refbuf_beh ref_in ref_buf ref_clk vdd vss
bbuf buf_drive vss v = {vdd} * 0.5 * (1 + tanh((v(ref_in) - {vdd/2}) / 0.1))
rbuf buf_drive ref_buf 100
bclk clk_drive vss v = {vdd} * 0.5 * (1 + tanh((v(ref_in) - {vdd/2}) / 0.1))
rclk clk_drive ref_clk 100
.ends

* Loop filter of ideal parts at the first-cut values
.subckt lpf_beh vctrl vtune hold vpreset vdd vss
r1 vctrl zero 14k
c1 zero vss 62p
c2 vctrl vss 2.07p
r3 vctrl vtune 10k
c3 vtune vss 1.33p
.ends

* Output buffer load
.subckt outbuf_beh vco_out clk_out vdd vss
cin vco_out vss 5f
rout clk_out vss 1meg
.ends

* Bias currents and preset level
.subckt bias_beh ibias_cp ibias_vco vpreset vdd vss
icp ibias_cp vss 10u
ivco ibias_vco vss 20u
rpreset vpreset vss 1meg
.ends

* Bang-bang detector load, output held low
.subckt bbpd_beh ref_dtc div_out ref_clk bb_early vdd vss
c1 ref_dtc vss 2f
c2 div_out vss 2f
rout bb_early vss 1meg
.ends

* Divider: its edges come from the logic image on the global node beh_div_out
.subckt divider_beh clk p0 p1 p2 p3 div_out vdd vss
vout beh_div_out div_out 0
rclk clk vss 1meg
.ends
