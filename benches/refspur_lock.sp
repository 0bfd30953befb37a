rawtide-synth reference spur: detector, pump and filter in lock, loaded by the ring

.include $ROOT/benches/refspur_fixture.spice

* the ring on vtune, band code at the supply's levels through about 1 kOhm like the kit buffers of the top
* The bench sets band_bit0 to band_bit3.
vband0 band0_source 0 {vdd*band_bit0}
vband1 band1_source 0 {vdd*band_bit1}
vband2 band2_source 0 {vdd*band_bit2}
vband3 band3_source 0 {vdd*band_bit3}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
xvco vtune band0 band1 band2 band3 ibias_vco 0 vco_out vdd 0 vco

* The ring is held still through 1 Ohm, and its current still flows through stage 1's pfet. At
* tt the running ring moved the ripple's harmonics on vtune by 0.33 uV at most against the held
* one (fundamental 4.35 against 4.02 uV), for three times the CPU time.
rstop xvco.ring1 0 1

* next stages: output buffer into the sampling load, first divider cell
cw_vco_out vco_out 0 8f
xoutbuf vco_out clk_out vdd 0 outbuf
csample clk_out 0 200f
xdivider vco_out divider_mod divider_p divider_q divider_mod_out vdd 0 div23_tspc
rdivider_mod divider_mod 0 1k
rdivider_p divider_p 0 1k
cdivider_q divider_q 0 6f
cdivider_mod_out divider_mod_out 0 3f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The bench composes run_stop in the const plot.
let stop = run_stop[0]
save vtune vctrl xlpf.zero xcp.trim vmeter_pump#branch ref_dtc div_out
tran 5p $&stop 0 100p
let pump_current = i(vmeter_pump)
let trim = v(xcp.trim)
wrdata refspur_lock.txt pump_current trim v(ref_dtc) v(div_out) v(vctrl) v(vtune) v(xlpf.zero)
.endc
.end
