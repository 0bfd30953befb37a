rawtide-synth model bench: reference buffer and DTC at the codes and coarse settings the bench lists

* The sharpener turns any error in the slow ramp into edge time, so the tolerances are tight.
.option klu reltol=2e-4 trtol=1

* supplies, one for each cell under test
vsup vdd 0 {vdd}
vsup_refbuf vdd_refbuf 0 {vdd}
vsup_dtc vdd_dtc 0 {vdd}

* reference from off the IP: 50 MHz, 500 ps edges behind 50 ohm
vref ref_source 0 pulse(0 {vdd} 1n 500p 500p 9.5n 20n)
rref ref_source ref_in 50

xrefbuf ref_in ref_buf ref_clk vdd_refbuf 0 refbuf
xdtc ref_buf code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1 ref_dtc vdd_dtc 0 dtc

* detectors, the divider output held low
rdiv div_out 0 1k
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd

* pump and logic inputs, estimates
cload_up up 0 5f
cload_upb upb 0 5f
cload_dn dn 0 5f
cload_dnb dnb 0 5f
cload_bb_early bb_early 0 3f
cload_clk_logic ref_clk 0 3f
cload_clk_pump ref_clk 0 30f

* wire estimates, as in the analog core
cw_ref_buf ref_buf 0 5f
cw_ref_dtc ref_dtc 0 8f
cw_ref_clk ref_clk 0 15f
cw_div_out div_out 0 8f

* The bench adds the bbpd (any trim pins at its zero-offset code), the code and coarse
* sources, each a level per reference cycle written 4 ns after the edge before it behind
* 1 kOhm, and composes dtc_stop in the const plot.

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let stop = dtc_stop[0]
tran 10p $&stop 0 2n
wrdata dtc_wave.txt v(ref_in) v(ref_buf) v(ref_dtc) v(xrefbuf.ref_in_b) v(xrefbuf.buffer1) v(xrefbuf.buffer2) v(xdtc.ref_b) v(xdtc.ramp) v(xdtc.sharp1) v(xdtc.sharp2) v(xdtc.sharp3)
.endc
.end
