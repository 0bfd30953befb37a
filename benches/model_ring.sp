rawtide-synth model bench: ring frequency at chosen bands and control voltages

.include $ROOT/benches/model_ring_fixture.spice

* small currents into the ring's bias lines, for its frequency sensitivity to them
iinject_vbn 0 xvco.vbn 0
iinject_vbp 0 xvco.vbp 0

* KLU is faster than the default solver on this deck.
.option klu

.ic v(xvco.ring1)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save vco_out vmeter_vco#branch

* The bench composes run_bands, run_tunes, run_vbn, run_vbp, run_periods and run_cycles in
* the const plot, with their length in run_count. Each run settles for 3 ns and then lasts
* run_cycles of the periods given, 50 steps a period.
let index = 0
while index < run_count
  let band = run_bands[index]
  alter vselect0 dc = band - 2*floor(band/2)
  alter vselect1 dc = floor(band/2) - 2*floor(band/4)
  alter vselect2 dc = floor(band/4) - 2*floor(band/8)
  alter vselect3 dc = floor(band/8)
  alter vtune_source dc = run_tunes[index]
  alter iinject_vbn dc = run_vbn[index]
  alter iinject_vbp dc = run_vbp[index]
  let step = run_periods[index]/50
  let stop = 3e-9 + run_cycles[index]*run_periods[index]
  tran $&step $&stop
  let vco_wave = v(vco_out)
  let supply_current = i(vmeter_vco)
  set tag = "$&index"
  wrdata ring_{$tag}.txt vco_wave supply_current
  destroy all
  let index = index + 1
end
.endc
.end
