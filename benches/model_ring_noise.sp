rawtide-synth model bench: the ring's device noise, frozen at points of its cycle, and its bias lines

.include $ROOT/benches/model_ring_fixture.spice

* holds: the ring's nodes at one point of its cycle, and the bias lines at their running levels
vhold1 xvco.ring1 0 dc 0 ac 1
vhold2 xvco.ring2 0 dc 0
vhold3 xvco.ring3 0 dc 0
vhold_vbn xvco.vbn 0 dc 0 ac 1
vhold_vbp xvco.vbp 0 dc 0 ac 1

* unit transresistances, so that a noise output reads the current into a hold
hsense1 sense1 0 vhold1 1
hsense_vbn sense_vbn 0 vhold_vbn 1
hsense_vbp sense_vbp 0 vhold_vbp 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise

* The bench composes freeze_band, freeze_tune, freeze_vbn and freeze_vbp, and the node
* levels freeze_ring1 to freeze_ring3 at freeze_count points of the cycle. No KLU here,
* because it breaks the noise analysis.
let band = freeze_band[0]
alter vselect0 dc = band - 2*floor(band/2)
alter vselect1 dc = floor(band/2) - 2*floor(band/4)
alter vselect2 dc = floor(band/4) - 2*floor(band/8)
alter vselect3 dc = floor(band/8)
alter vtune_source dc = freeze_tune[0]
alter vhold_vbn dc = freeze_vbn[0]
alter vhold_vbp dc = freeze_vbp[0]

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

noise v(sense_vbn) vhold_vbn dec 3 1e3 1e8 1
setplot previous
wrdata vbn_noise.txt all
destroy all
noise v(sense_vbp) vhold_vbp dec 3 1e3 1e8 1
setplot previous
wrdata vbp_noise.txt all
.endc
.end
