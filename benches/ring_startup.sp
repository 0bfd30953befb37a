rawtide-synth ring start-up: the ring's current through supply ramps until the band search's first count

* The supply ramps from zero, and the logic's reset is released as it reaches its value. Under
* reset rawtide_ctrl holds ring_bypass and hold at 1, so both follow the supply, and ring_bypass
* falls 164 reference cycles (3.28 us) after the release. The sources start at full supply with
* the bypass open for the operating point, and alter gives them the ramp and the release.
vsup vdd 0 {vdd}
vbypass_select bypass_select 0 0
bbypass bypass_drive 0 v=v(vdd)*v(bypass_select)
bhold hold_drive 0 v=v(vdd)

* logic outputs through about 1 kOhm, like the kit buffers of the top
rbypass bypass_drive bypass 1k
rhold hold_drive hold 1k

* band 8, the middle of the range
bband3 band3_drive 0 v=v(vdd)
rband3 band3_drive band3 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k

* vctrl carries only the filter: the pump is off during the search, and hold presets vctrl to vpreset
xlpf vctrl vtune hold vpreset vdd 0 lpf
xvco vtune band0 band1 band2 band3 ibias_vco bypass vco_out vdd 0 vco
xbias ibias_cp ibias_vco vpreset vdd 0 bias
xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates, as between the blocks of the core, and the next stages' input
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f
cw_vco_out vco_out 0 20f

* The ring's stages are held still, so that a run of a millisecond can take 100 ns steps: vring
* from a source at its running level in band 8 (1.1 V at 1.8 V), ring1 held low through 1 Ohm.
* The ring's two shares, MPFIX and MPCTL, are measured by their drain currents.
bvring xvco.vring 0 v=0.611*v(vdd)
rstop xvco.ring1 0 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Gear, as the bias bench's ramps use it
option method=gear

* the settled current: full supply, bypass open, hold high
op
let supply = v(vdd)
let fix_final = @m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt[id]
let control_final = @m.xvco.xmpctl.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata ring_startup_op.txt supply fix_final control_final
set supply = "$&supply"
destroy all

save vdd bypass xvco.pg xvco.pg_filtered xvco.bypass_n xvco.start_n
save @m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt[id] @m.xvco.xmpctl.msky130_fd_pr__pfet_01v8_lvt[id]

* ramps of 1 us, 100 us and 1 ms, each run to 25 us after the release of reset
foreach ramp 1e-6 100e-6 1e-3
  let t_release = $ramp + 3.28e-6
  let t_open = t_release + 100e-12
  let t_stop = $ramp + 25e-6
  set t_release = "$&t_release"
  set t_open = "$&t_open"
  set t_stop = "$&t_stop"
  alter @vsup[pwl] = [ 0 0 $ramp $supply ]
  alter @vbypass_select[pwl] = [ 0 1 $t_release 1 $t_open 0 ]
  tran 20n $t_stop 0 100n
  let fix = @m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt[id]
  let control = @m.xvco.xmpctl.msky130_fd_pr__pfet_01v8_lvt[id]
  let supply_wave = v(vdd)
  let bypass_wave = v(bypass)
  let gate = v(xvco.pg_filtered)
  let reference_gate = v(xvco.pg)
  let bypass_n_wave = v(xvco.bypass_n)
  let start_n_wave = v(xvco.start_n)
  wrdata ring_startup_{$ramp}.txt fix control supply_wave bypass_wave bypass_n_wave start_n_wave gate reference_gate
  destroy all
end
.endc
.end
