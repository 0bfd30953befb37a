rawtide-synth ring noise: current noise into vring with the ring held at its running level

.include $ROOT/benches/ring_fixture.spice

* injection for the frequency's slope against current
iinject vdd_vco xvco.vring dc 0

* holds, open while the ring runs and closed for the noise run
vhold_ring ring_level 0 dc 1.1 ac 1
rhold_ring ring_level xvco.vring 1e12 noisy=0
vhold1 node_level 0 dc 1.1
rhold1 node_level xvco.ring1 1e12 noisy=0
rhold2 node_level xvco.ring2 1e12 noisy=0
rhold3 node_level xvco.ring3 1e12 noisy=0
hsense sense 0 vhold_ring 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise
option method=trap
save vco_out xvco.vring

* band 8 at 0.85 V
alter vselect3 dc = 1
alter vtune_source dc = 0.85

* Three runs on one time grid: no injection, then 15 uA into vring and out of it. The step
* is a sixtieth of a 1.3 GHz period, and the stop gives a 0.6 GHz ring twelve periods.
let settle = 4e-9
let step = 1/(60*1.3e9)
let stop = settle + 12/0.6e9
foreach inject 0 15e-6 -15e-6
  alter iinject dc = $inject
  tran $&step $&stop
  if $inject = 0
    meas tran ring_mean avg v(xvco.vring) from=$&settle to=$&stop
    set ring_level = $&ring_mean
  end
  let vco_wave = v(vco_out)
  let ring_wave = v(xvco.vring)
  wrdata ring_tran_{$inject}.txt vco_wave ring_wave
  destroy all
end

* The ring's nodes are held at vring so that its stages draw no current, and vring at its
* running mean. No KLU here, because it breaks the noise analysis.
delete all
alter iinject dc = 0
alter rhold_ring = 1
alter rhold1 = 1
alter rhold2 = 1
alter rhold3 = 1
alter vhold_ring dc = $ring_level
alter vhold1 dc = $ring_level
op
let ring_current = vhold_ring#branch
wrdata ring_op.txt ring_current
destroy all
noise v(sense) vhold_ring dec 10 1e3 1e8 1
setplot previous
wrdata ring_noise.txt all
.endc
.end
