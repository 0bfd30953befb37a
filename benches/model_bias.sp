rawtide-synth model bench: bias start-up from a 1 us supply ramp

vsup vdd 0 pwl(0 0 1u {vdd})
xbias ibias_cp ibias_vco vpreset vdd 0 bias

* consumers' inputs, diode-connected lvt pfets
vmeter_cp vdd load_cp 0
xload_cp ibias_cp ibias_cp load_cp load_cp sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeter_vco vdd load_vco 0
xload_vco ibias_vco ibias_vco load_vco load_vco sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* wire estimates and the filter on vpreset, switch open
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f
xlpf vctrl vtune hold vpreset vdd 0 lpf
rhold hold 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 5n 8u 0 50n
let icp = i(vmeter_cp)
let ivco = i(vmeter_vco)
wrdata bias_tran.txt icp ivco
.endc
.end
