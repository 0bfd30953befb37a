rawtide-synth model bench: ring frequency at chosen bands and control voltages

.include $ROOT/benches/ring_fixture.spice

* probe current into vring, for the frequency's sensitivity to the ring's feed
iinject_vring 0 xvco.vring 0

* KLU is faster than the default solver on this deck.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save vco_out vmeter_vco#branch

* The bench composes run_bands, run_tunes, run_inject, run_periods and run_cycles in the
* const plot, with their length in run_count. Each run settles for 3.5 ns and then lasts
* run_cycles of the periods given, 50 steps a period.
let index = 0
while index < run_count
  let band = run_bands[index]
  alter vselect0 dc = band - 2*floor(band/2)
  alter vselect1 dc = floor(band/2) - 2*floor(band/4)
  alter vselect2 dc = floor(band/4) - 2*floor(band/8)
  alter vselect3 dc = floor(band/8)
  alter vtune_source dc = run_tunes[index]
  alter iinject_vring dc = run_inject[index]
  let step = run_periods[index]/50
  let stop = 3.5e-9 + run_cycles[index]*run_periods[index]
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
