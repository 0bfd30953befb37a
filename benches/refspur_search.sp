rawtide-synth reference spur: pump charge a cycle in lock, filter unloaded

.include $ROOT/benches/refspur_fixture.spice

* the ring's bias input as a diode, as the ring's own would be
xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* The bench composes run_stop in the const plot.
let stop = run_stop[0]
save vtune vctrl xcp.trim vmeter_pump#branch ref_dtc div_out
tran 5p $&stop 0 100p
let pump_current = i(vmeter_pump)
let trim = v(xcp.trim)
wrdata refspur_search.txt pump_current trim v(ref_dtc) v(div_out) v(vctrl) v(vtune)
.endc
.end
