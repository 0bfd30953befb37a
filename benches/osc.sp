rawtide-synth oscillator: tuning curves of every band, the middle band's gain and the supply pushing

.include $ROOT/benches/ring_fixture.spice

* KLU is faster than the default solver on this deck.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save vco_out vdd vmeter_vco#branch

* Each band starts at vtune = 1.3 V, its fastest point. Band 0's run is sized from the tt
* estimate so that a ring 1.45 times faster keeps 50 steps a period and one 0.7 times slower
* keeps five periods. Every later band starts from the band below, 5.2 % slower than itself,
* and each band's measured top sizes its other points.
let settle = 3.5e-9
set estimate = 0.66e9
set fast_margin = 1.45
set slow_margin = 0.7
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vselect0 dc = $band - 2*floor($band/2)
  alter vselect1 dc = floor($band/2) - 2*floor($band/4)
  alter vselect2 dc = floor($band/4) - 2*floor($band/8)
  alter vselect3 dc = floor($band/8)
  alter vtune_source dc = 1.3
  let step = 1/(50*$fast_margin*$estimate)
  let stop = settle + 5.5/($slow_margin*$estimate)
  tran $&step $&stop
  let half = v(vdd)[0]/2
  meas tran band_top_first when v(vco_out)=$&half rise=1 from=$&settle
  meas tran band_top_last when v(vco_out)=$&half rise=5 from=$&settle
  let band_top = 4/(band_top_last - band_top_first)
  set band_top = $&band_top
  let vco_wave = v(vco_out)
  let supply_current = i(vmeter_vco)
  let supply_wave = v(vdd)
  wrdata osc_{$band}_1.3.txt vco_wave supply_current supply_wave
  destroy all

  * Each point is sized from the band's top with a gain of 12 %/V, under the ring's own,
  * so that the step stays below a fiftieth of the point's period.
  foreach tune 0.4 0.5 0.85 1.2
    alter vtune_source dc = $tune
    let point = $band_top*exp(-0.12*(1.3 - $tune))
    let step = 1/(50*point)
    let stop = settle + 5/(0.97*point)
    tran $&step $&stop
    let vco_wave = v(vco_out)
    let supply_current = i(vmeter_vco)
    let supply_wave = v(vdd)
    wrdata osc_{$band}_{$tune}.txt vco_wave supply_current supply_wave
    destroy all
  end

  let next_estimate = 1.052*$band_top
  set estimate = $&next_estimate
  set fast_margin = 1.06
  set slow_margin = 0.94
  if $band = 8
    set middle_top = $band_top
  end
end

* the middle band at the ends of the gain segments, and at 0.85 V at both ends of the supply
alter vselect0 dc = 0
alter vselect1 dc = 0
alter vselect2 dc = 0
alter vselect3 dc = 1
foreach tune 0.675 1.025
  alter vtune_source dc = $tune
  let point = $middle_top*exp(-0.12*(1.3 - $tune))
  let step = 1/(50*point)
  let stop = settle + 5/(0.97*point)
  tran $&step $&stop
  let vco_wave = v(vco_out)
  let supply_current = i(vmeter_vco)
  let supply_wave = v(vdd)
  wrdata osc_8_{$tune}.txt vco_wave supply_current supply_wave
  destroy all
end

alter vtune_source dc = 0.85
let point = $middle_top*exp(-0.12*0.45)
let step = 1/(50*point)
let stop = settle + 5/(0.97*point)
foreach supply 1.71 1.89
  alter vsup dc = $supply
  tran $&step $&stop
  let vco_wave = v(vco_out)
  let supply_current = i(vmeter_vco)
  let supply_wave = v(vdd)
  wrdata osc_supply_{$supply}.txt vco_wave supply_current supply_wave
  destroy all
end
.endc
.end
