rawtide-synth model bench: the ring's device noise, frozen at points of its cycle, and its current feed

.include $ROOT/benches/ring_fixture.spice

* holds: the ring's nodes at one point of its cycle, vring at its running level
vhold1 xvco.ring1 0 dc 0 ac 1
vhold2 xvco.ring2 0 dc 0
vhold3 xvco.ring3 0 dc 0
vhold_vring xvco.vring 0 dc 0 ac 1

* unit transresistances, so that a noise output reads the current into a hold
hsense1 sense1 0 vhold1 1
hsense_vring sense_vring 0 vhold_vring 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise

* The bench composes freeze_band, freeze_tune and freeze_vring, and the node levels
* freeze_ring1 to freeze_ring3 at freeze_count points of the cycle. No KLU here, because
* it breaks the noise analysis.
let band = freeze_band[0]
alter vselect0 dc = band - 2*floor(band/2)
alter vselect1 dc = floor(band/2) - 2*floor(band/4)
alter vselect2 dc = floor(band/4) - 2*floor(band/8)
alter vselect3 dc = floor(band/8)
alter vtune_source dc = freeze_tune[0]
alter vhold_vring dc = freeze_vring[0]

let index = 0
while index < freeze_count
  alter vhold1 dc = freeze_ring1[index]
  alter vhold2 dc = freeze_ring2[index]
  alter vhold3 dc = freeze_ring3[index]
  noise v(sense1) vhold1 dec 1 1e3 1e7 1
  setplot previous
  set tag = "$&index"
  wrdata ring_noise_{$tag}.txt all
  destroy all
  let index = index + 1
end

* The feed's noise does not depend on where the ring's nodes stand, so one run at the last
* frozen point serves.
noise v(sense_vring) vhold_vring dec 3 1e3 1e8 1
setplot previous
wrdata vring_noise.txt all
.endc
.end
