rawtide-synth ring start-up: the fixed share's gate after a supply ramp

.include $ROOT/benches/ring_fixture.spice

* The ring is held still through 1 Ohm, so that a 40 us run can take 20 ns steps. Its
* current still flows, through stage 1's pfet.
rstop xvco.ring1 0 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap

* levels at full supply
op
let supply = v(vdd)
let gate_final = v(xvco.pg_filtered)
let fix_gm = @m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt[gm]
let fix_current = @m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata ring_startup_op.txt supply gate_final fix_gm fix_current
set supply = $&supply
destroy all

* a 1 us ramp, then a 10 us one
foreach ramp 1e-6 10e-6
  alter @vsup[pwl] = [ 0 0 $ramp $supply ]
  tran 20n 40u
  let gate = v(xvco.pg_filtered)
  let reference_gate = v(xvco.pg)
  let start = v(xvco.start)
  let start_n = v(xvco.start_n)
  let supply_wave = v(vdd)
  wrdata ring_startup_{$ramp}.txt gate reference_gate start start_n supply_wave
  destroy all
end
.endc
.end
