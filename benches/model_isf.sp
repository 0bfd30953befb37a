rawtide-synth model bench: the ring's impulse sensitivity from small charge kicks into ring1

.include $ROOT/benches/ring_fixture.spice

* KLU is faster than the default solver on this deck.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
save xvco.ring1 xvco.ring2 xvco.ring3 xvco.vring vmeter_vco#branch

* The bench adds the kick source (ikick into xvco.ring1) and composes isf_band, isf_tune
* and isf_period in the const plot. 200 steps a period keep the edge times to a small
* fraction of the shift that one kick leaves.
let band = isf_band[0]
alter vselect0 dc = band - 2*floor(band/2)
alter vselect1 dc = floor(band/2) - 2*floor(band/4)
alter vselect2 dc = floor(band/4) - 2*floor(band/8)
alter vselect3 dc = floor(band/8)
alter vtune_source dc = isf_tune[0]
let step = isf_period[0]/200
let stop = isf_stop[0]
tran $&step $&stop 0 $&step
let ring1 = v(xvco.ring1)
let ring2 = v(xvco.ring2)
let ring3 = v(xvco.ring3)
let vring = v(xvco.vring)
let supply_current = i(vmeter_vco)
wrdata isf.txt ring1 ring2 ring3 vring supply_current
.endc
.end
