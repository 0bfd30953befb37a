# rawtide-synth

rawtide-synth is a fractional-N charge-pump PLL on SKY130 that clocks the sampling switch of a data converter. From a 50 MHz reference it makes any frequency from 0.8 to 1.0 GHz in 47.7 Hz steps, at 1.8 V (5 % either way) from -40 to 100 C. A first-order modulator on a 20-bit accumulator swings the divider between N and N + 1, and a DTC on the reference path cancels its quantization error before the phase detector. The charge pump is current-steering, and a replica of it, a sensing capacitor, a clocked comparator and a mismatch-current mirror trim its up/down mismatch all the time the PLL runs.

```
 ref_in ─ refbuf ─┬─ dtc ─ ref_dtc ─┬─ pfd ─ up/dn ─ cp ─ vctrl ─ lpf ─ vtune ─ vco ─┬─ outbuf ─ clk_out (200 fF)
                  │   ▲ code,coarse └─ bbpd ─ bb_early         ▲ trim inside        │  ▲ band
                  │   │                         │              │                    │  │
                  └─ ref_clk ─ logic ◄──────────┘        pump_enable      div_clk ─ divider ◄─ p[3:0]
```

Every analog block is a transistor-level xschem schematic under xschem/, netlisted by `make` into build/netlist/. The divider chain, the analog core and the IP top are hand-written SPICE under spice/. The logic (modulator and DTC code, bbpd offset loop, sign-LMS calibration, band search, start-up sequencer, lock detection and registers) is one SystemVerilog top, rawtide_ctrl, under rtl/, and runs inside the loop's ngspice deck through d_cosim (Icarus). The phase-domain model and its discrete-time path are Python under model/, and the benches that measure the blocks and drive the model are under benches/. The pump (cp) is drawn in Magic by layout/cp.py, signed off as a block by signoff/cp.toml, and simulated from its extraction in every bench. The logic's flow is not built yet; signoff/pending lists it.

## Results

Every figure below comes from the CI run of 2026-12-23 on commit 1895ce7 (`make check`, which runs `signoff run` on signoff/cp.toml and signoff/rawtide.toml over tt, ss_hot and ff_cold), by the bench named beside it. That commit holds the design as it stands here, because the commits after it change documents only. The pump is simulated from its extraction in every bench (build/layout/cp.spice, Magic's extraction of the drawn cell with parallel fingers merged), and every other block from its schematic with junction areas and estimated wire loads. Rows marked extracted are the pump's own rows, measured on the extraction alone. Model figures take their parameters from block runs at the same corner, the pump's from its extraction, and the jitter is an estimate. Every row not met is in signoff/pending, which CI prints.

| Row | Limit | tt | Worst of the three corners | Bench |
|---|---|---|---|---|
| Lowest frequency, any band, 0.4 V (osc_low_end) | at most 0.8 GHz | 0.543 GHz | 0.756 GHz, ff_cold | osc |
| Highest frequency, any band, 1.3 V (osc_high_end) | at least 1.0 GHz | 1.331 GHz | 1.057 GHz, ss_hot | osc |
| Least band overlap (osc_band_overlap) | at least 10 % | 63.4 % | 60.3 %, ss_hot | osc |
| Supply pushing, middle band (project row osc_supply_pushing) | at most 5 %/V | 0.72 %/V | 1.41 %/V, ff_cold | osc |
| Ring current over the band search's first count, after supply ramps of 100 us and 1 ms (project row ring_startup) | at most 0.1 % | 0.0052 % | 0.0084 %, ss_hot | ring_startup |
| Ring current 20 us after reset's release (project row ring_startup_search_end) | at most 0.1 % | 0.012 % | 0.015 %, ff_cold | ring_startup |
| Band held from one temperature and supply end to the others (band_hold) | at least 0 V | 0.190 V | 0.088 V, ss_hot | drift |
| G held from one end to the others (project row dtc_hold) | at least 0 codes | 12.7 | 12.7, tt | drift |
| Pump mismatch after trim (pump_mismatch, and cp_mismatch in signoff/cp.toml) | at most 2 % | 0.16 % | 0.21 %, ss_hot | pump, extracted |
| Pump mismatch, 10 mismatch samples (pump_mismatch_mc) | at most 2 % | 0.97 % worst sample (0.13 % least) | tt only | pump, extracted, seeds 1 to 10 |
| Pump mismatch with the trim held (printed) | none | 2.33 % | 4.32 %, ss_hot | pump, extracted |
| Reference spur, worst of five harmonics (ref_spur, ref_spur_stretch) | at most -30 dBc (stretch -35) | -81.9 dBc | -79.9 dBc, ff_cold | refspur: detector, extracted pump and filter in lock, ring's gain from its own run |
| DTC range (dtc_range) | at least 1250 ps | 1366 ps (coarse 1, INL 2.1 ps) | 1366 ps, tt | dtc |
| Divider count errors, ratios 16 to 20 (divider_counts) | 0 | 0 | 0 | divider |
| Loop bandwidth, worst of N = 16, 18.25, 20 (loop_bandwidth) | 0.75 to 1.33 MHz | 1.044 MHz | 0.942 MHz, ss_hot; 1.047 MHz, ff_cold | model |
| Phase margin, worst of the three N (phase_margin) | at least 55 deg | 63.9 deg | 62.8 deg, ss_hot | model |
| Fractional spur after calibration, sweep of 23 words (frac_spur) | at most -30 dBc | -37.6 dBc at 18 + 2^-20 | -33.7 dBc, ss_hot, at 19 + 4093/4096 | model |
| Jitter, 10 kHz to 25 MHz, estimate (jitter, jitter_stretch) | at most 15 ps (stretch 12) | 4.91 ps | 5.63 ps, ss_hot | model |
| Power-up to lock, worst of 18.25 and 18 + 2^-20 (lock_time) | at most 40 us | 35.5 us | 37.7 us, ss_hot | model |
| Output frequency error, last 40 cycles (lock_typical, lock) | at most 20 ppm | 3.9 ppm | 12.5 ppm, ss_hot | loop, settling run: stand-in ring, divider and output buffer, every other block as transistors |
| Static phase error at 912.5 MHz (static_phase_error) | at most 40 ps | 24.3 ps | 36.5 ps, ss_hot | loop, settling run |
| Step response against the model (model_agreement) | at most 20 % | 3.3 % | 7.8 %, ff_cold | loop, settling run and model |
| Count errors and wrong-sign corrections in ten cycles (project rows loop_cycle_count, loop_correction_sign) | 0 | 0 and 0 | 0 and 0 | loop, transistor run: every block as transistors, rawtide_ctrl in d_cosim |
| Supply power in lock, output buffer included (power) | at most 30 mW | 4.92 mW | tt only | loop, transistor run |
| Logic bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | no corners | logic |
| Routing violations, and setup and hold slack at the slow and fast corners (logic_routed, logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast) | 0 violations, slack at least 0 ns | not measured | not measured | the logic's flow, not built yet (pending) |

Every row that is built is met at the three corners. The five rows of the logic's flow are not measured, because the flow is not built, and they stand on signoff/pending with the parts not built yet (the flow, the whole-transistor lock run, the datasheet and the crossings).

frac_spur is met at every corner. The worst word is 19 + 4093/4096 at ss_hot, -33.7 dBc at 36.6 kHz, which leaves 3.7 dB. At tt it is 18 + 2^-20 (-37.6 dBc at 47.7 Hz) and at ff_cold 20 - 2^-20 (-39.4 dBc at 4.2 kHz). The sweep holds 18 words whose pattern repeats within the 4096-cycle record and five that lie 2^-20 from an integer, whose spur the model reads from one whole period of the DTC's residual (Phase-domain model notes, Lock time and the spur sweep). The spur sweep plot further below gives every word at the three corners from the same run.

The rows with the least room are at ss_hot. static_phase_error is 36.5 ps against 40 ps. There the pump leaves -3.20 fC a cycle at zero phase error, with its 398 ps reset pulse, and the loop cancels that charge with a phase error at the pump's lowest current, 82 uA (38.9 ps in the model bench's estimate, Closed loop notes, Loop gain: bias cell, filter and detector). lock_time is 37.7 us against 40 us, band_hold leaves 88 mV, and the top band reaches 1.057 GHz against 1.0 GHz. After a 1 us supply ramp the ring's current is still 18.0 % off over the band search's first count at ss_hot, a figure the ring_startup bench prints outside its row (Ring oscillator notes, Start-up). The ten-sample mismatch run is met on the extraction since the comparator got more preamplifier gain, larger devices where its offset came from and an earlier sensing window (failure note Pump: the comparator's offset at low vctrl took two mismatch samples past 2 %).

![Lock window and step at tt, schematic, loop bench settling run on 2026-12-21 at commit 5ec8f7f](doc/plots/lock_transient.png)

The whole transistor loop takes 1.5 to 2.4 CPU seconds a simulated nanosecond, so a run that settles from 200 ps would take hours a corner, and the loop bench uses the specification's two-run form: a settling run with the ring and divider as stand-ins fitted to the model bench's ring curve at the corner, and a run of ten reference cycles on transistors alone, started in lock, which shows the right count in every divider period and a correction of the right sign. The loop starts from the band, coarse setting, DTC gain and bbpd trim that the model's bit-exact calibration gives at the same corner, with the reference 200 ps late, at N = 18.25 (912.5 MHz). One whole-transistor settling run at tt, outside CI (`make whole-loop`, about 1.8 CPU-hours), holds lock with the extracted pump at a static error of 26.5 ps and answers the step within 17.9 % of the model, but its lock window drifts with the transistor ring, which speeds up at a fixed vtune through the run, and its frequency error of 33 ppm misses the specification's 20 ppm there (Whole-transistor settling run notes, and pending).

doc/ holds the Design review table, the notes on the ring, the reference path, the logic and its bench, the model and the closed loop, the CPU time of each bench, one short note for each design failure met, and the plots: the tuning curves below, the lock transient above, the output phase noise by source at ss_hot and the fractional spur sweep.

![Tuning curves of the 16 bands at tt, schematic, osc bench](doc/plots/tuning_curves.png)

![Output phase noise by source at ss_hot, N = 16, model estimate](doc/plots/phase_noise.png)

![Worst fractional spur of each word of the sweep at the three corners, model, CI run of 2026-12-23 on 1895ce7](doc/plots/spur_sweep.png)

![The drawn pump, layout/cp.py, 272 by 151 um](doc/plots/cp_layout.png)

## Running it

Both commands do their own set-up (Python packages from requirements.txt, netlists and the RTL image) on a machine that has the tools below.

```
make lock-tt        # the closed loop at tt: presets from the model's calibration, both loop runs, and doc/plots/lock_transient.png
make check          # unit tests, then `signoff run signoff/rawtide.toml` over every bench and corner, then signoff/pending
make characterise   # the logic's tables and the logic bench's plant from one run at tt (about 11 CPU-minutes, outside CI)
make ring-noise     # the ring's own noise deck at the three corners (outside CI)
make whole-loop     # one whole-transistor settling run at tt with the extracted pump (about 1.8 CPU-hours, outside CI)
make layout-plot    # doc/plots/cp_layout.png from the drawn pump
```

`make check` is the test command of CI (.ci/run). In the CI run of 2026-12-23 on commit 1895ce7 it took 20 minutes on 8 cores and 103.9 CPU-minutes (.ci/run's figure), against the budget of 180. The loop bench took about 10 CPU-minutes a corner, and the CPU time notes give every bench's share and how much the figure moves when the machine is shared. Longer runs, such as `make loop-swaps` and `make whole-loop`, are make targets that record their results in doc/.

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges every bench against the locked rows in signoff/rawtide.limits.toml and signoff/cp.limits.toml (copies of the locked limits, included by signoff/rawtide.toml and signoff/cp.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Magic and netgen (the pump's layout and its extraction), KLayout's Python module, Yosys (for checking the RTL), the SKY130 PDK under $PDK_ROOT (sky130A) and Python 3.11 with the packages in requirements.txt (cocotb for the logic bench among them).
