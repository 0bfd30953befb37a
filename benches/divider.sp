rawtide-synth divider bench: ring-rate clock, ratio stepped 16 to 20 and back

.include $ROOT/spice/divider.spice

* KLU is faster than the default solver on this deck.
.option klu

vsup vdd 0 {vdd}
vmeter_divider vdd vdd_divider 0

* ring at its top band, band 15 with vtune at vdd, with the bias cell's 20 uA as an ideal sink
xvco vdd band_top band_top band_top band_top ibias_vco 0 clk vdd 0 vco
rband vdd band_top 1k
ibias_vco ibias_vco 0 20u
cw_ibias_vco ibias_vco 0 10f
.ic v(xvco.ring1)=0

* the ring's other loads: its wire, and an estimate of the output buffer's input
cw_clk clk 0 8f
cload_outbuf clk 0 4f

xdivider clk p0 p1 p2 p3 div_out vdd_divider 0 divider
* estimate: pfd, bbpd and the logic's input buffer
cload_div_out div_out 0 20f

* Ratio sequencer, clocked by div_out like the logic. A 3-bit count c steps the ratio
* through 16 + (c <= 4 ? c : 8 - c), and the new p reaches the pins about 1 ns after the edge.
* c starts at 6, so the first period that the post script checks (the second) runs at 16.
adiv_out [div_out] [div_clock] sequencer_in
acount0 count0_b div_clock null null count0 count0_b sequencer_flop
acount1 next1 div_clock null null count1 count1_b sequencer_flop_set
acount2 next2 div_clock null null count2 count2_b sequencer_flop_set
anext1 [count1 count0] next1 sequencer_xor
acarry1 [count1 count0] carry1 sequencer_and
anext2 [count2 carry1] next2 sequencer_xor

* p0 = c0, p1 = c1 xor (c2 and c0), p2 = c2 and not (c1 or c0)
afold [count2 count0] fold sequencer_and
aratio1 [count1 fold] ratio1 sequencer_xor
alow [count1 count0] low_zero sequencer_nor
aratio2 [count2 low_zero] ratio2 sequencer_and
aratio_out [count0 ratio1 ratio2] [p0_drive p1_drive p2_drive] sequencer_out

* kit buffer output resistance
rp0 p0_drive p0 1k
rp1 p1_drive p1 1k
rp2 p2_drive p2 1k
rp3 p3 0 1k

.model sequencer_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
.model sequencer_flop d_dff(clk_delay=0.9n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model sequencer_flop_set d_dff(clk_delay=0.9n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=1)
.model sequencer_xor d_xor(rise_delay=30p fall_delay=30p)
.model sequencer_and d_and(rise_delay=30p fall_delay=30p)
.model sequencer_nor d_nor(rise_delay=30p fall_delay=30p)
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 12p 250n 0 12p
let clock_wave = v(clk)
let out_wave = v(div_out)
let p0_wave = v(p0)
let p1_wave = v(p1)
let p2_wave = v(p2)
let p3_wave = v(p3)
let supply_current = i(vmeter_divider)
let supply_wave = v(vdd)
wrdata divider_tran.txt clock_wave out_wave p0_wave p1_wave p2_wave p3_wave supply_current supply_wave
.endc
.end
