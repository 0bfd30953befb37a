rawtide-synth bias: start-up from fast and slow supply ramps

* fast copy, 1 us ramp, then both ends of the supply range
vsup vdd 0 pwl(0 0 1u {vdd} 20u {vdd} 25u 1.71 35u 1.71 45u 1.89 55u 1.89 60u {vdd})
vmeter_bias vdd vdd_bias 0
xbias ibias_cp ibias_vco vpreset vdd_bias 0 bias

* slow copy, 1 ms ramp
vsup_slow vdd_slow 0 pwl(0 0 1m {vdd})
xbias_slow ibias_cp_slow ibias_vco_slow vpreset_slow vdd_slow 0 bias

* consumers' inputs, diode-connected lvt pfets
vmeter_cp vdd load_cp 0
xload_cp ibias_cp ibias_cp load_cp load_cp sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeter_vco vdd load_vco 0
xload_vco ibias_vco ibias_vco load_vco load_vco sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vmeter_cp_slow vdd_slow load_cp_slow 0
xload_cp_slow ibias_cp_slow ibias_cp_slow load_cp_slow load_cp_slow sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmeter_vco_slow vdd_slow load_vco_slow 0
xload_vco_slow ibias_vco_slow ibias_vco_slow load_vco_slow load_vco_slow sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* wire estimates, as between the blocks of the core
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f
cw_ibias_cp_slow ibias_cp_slow 0 10f
cw_ibias_vco_slow ibias_vco_slow 0 10f
cw_vpreset_slow vpreset_slow 0 10f

* a res_high_po of the filter's R1 size, for the sheet resistance at the corner
vrsense rsense 0 1
xrsense rsense 0 0 sky130_fd_pr__res_high_po W=1.41 L=36.69

* loop filter on vpreset, switch open as in normal operation
xlpf vctrl vtune hold vpreset vdd 0 lpf
rhold hold 0 1k
xlpf_slow vctrl_slow vtune_slow hold_slow vpreset_slow vdd_slow 0 lpf
rhold_slow hold_slow 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Gear, because trap kept the load diodes' gate nodes ringing from step to step after the
* ramp, which read as a current still 2 % off its operating point at ss_hot.
option method=gear
tran 5n 1.1m 0 100n
let vdd_fast = v(vdd)
let icp = i(vmeter_cp)
let ivco = i(vmeter_vco)
let ibias = i(vmeter_bias)
let preset = v(vpreset)
let icp_slow = i(vmeter_cp_slow)
let ivco_slow = i(vmeter_vco_slow)
let preset_slow = v(vpreset_slow)
let rsense = -1/i(vrsense)
wrdata bias_tran.txt vdd_fast icp ivco ibias preset icp_slow ivco_slow preset_slow rsense
.endc
.end
