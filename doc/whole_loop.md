# Whole-transistor settling run

`make whole-loop` runs the loop bench's settling run at tt with every block as transistors, the ring, the divider and the output buffer included, and rawtide_ctrl in d_cosim through the loop bench's own wrapper. Beside it, from the same presets, it runs the loop bench's settling run with its stand-ins for the ring, divider and output buffer, so that the two runs and the model can be compared figure by figure. The run is too long for CI (about 2 CPU-hours at tt), and CI keeps the specification's two-run form (Closed loop notes, Two runs).

Both runs have the loop bench's shape: the same 52 ns lead-in and placement of the reference at the model's static error, 8 cycles of settling lead, the 40-cycle lock window, and then the reference 200 ps later and 40 cycles after it. The figures are the loop bench's own (settling_figures and step_error_pct in benches/loop.py), so a figure here means what it means in the Closed loop notes.

## How the run is set up

The target runs outside signoff, so benches/whole_loop.py makes what signoff would hand a command bench:

| Item | Made from |
|---|---|
| corner header | the tt corner of signoff/rawtide.limits.toml, with the kit's model files that signoff's header names (ring noise decks' corner_header) and seed 1 |
| netlist | the loop bench's cells from build/netlist/, in signoff's order, with cp taken from CP_NETLIST |
| start-up file | signoff's own .spiceinit lines, through SPICE_USERINIT_DIR |
| presets | the model bench's extraction in the run's blocks folder and the model's lock, as the loop bench takes them |

The assembled netlist must define cp exactly once, with the schematic's ports in the schematic's order and a node named trim, because the loop deck starts the pump's trim loop by .ic on xcp.trim. Anything else stops the target before the first simulation, and so does a missing CP_NETLIST.

### Starting on the transistor ring

The stand-in ring is fitted to the model's ring curve, so the loop bench's settling run starts on its lock point. The transistor ring is not on that curve: at the model's vtune (794.88 mV) it ran 1470 ppm slow, which would move the divider's edge about 29 ps a reference cycle until the loop had pulled vtune up. The target therefore first runs the lead-in alone (pump off, 52 ns, as the transistor run's probe does) and measures the ring over 16 periods from 2 ns after the lead-in's reference edge. It corrects vtune from the curve's gain after the first probe and by a secant after that, until the ring is within 20 ppm of 912.5 MHz (four probes at most, else it fails). The settling run then starts from that vtune, with vctrl and the filter's zero node at the same voltage, and measures the ring in its own lead-in to set the divider's period for the placement.

| Probe | vtune (V) | Ring (MHz) | Off 912.5 MHz (ppm) | CPU (s) |
|---|---|---|---|---|
| 0 | 0.79488 | 911.1590 | -1470 | 177 |
| 1 | 0.80441 | 912.4910 | -10 | 173 |

The settling run's own lead-in measured the ring at -9.9 ppm.

## Running it

```
make whole-loop                                  # the drawn pump, build/layout/cp.spice from make layout
make whole-loop CP_NETLIST=build/netlist/cp.spice  # the schematic pump
```

The target prints every figure below, the probes, the whole run's ring frequency and vtune in blocks of 4 cycles, the step response cycle by cycle and the CPU time, and keeps them in build/whole_loop.log and build/whole_loop/report.md. It then draws doc/plots/whole_loop.png with doc/plots/whole_loop.py. The two settling runs go side by side, one ngspice each, after the extraction (two ngspice) and the probes (one).

## Results at tt, schematic pump

From `make whole-loop CP_NETLIST=build/netlist/cp.spice` on 2026-12-21 at commit 56fae55, tt, every block from its schematic with junction areas and estimated wire loads. The presets were band 9, coarse 1, G 101.500, bbtrim 60 and trim 0.9091 V, with the model's static error at -5.17 ps, the same as the loop bench's at tt.

| Figure | Whole transistors | Settling run (stand-ins) | Model | Limit (specification) |
|---|---|---|---|---|
| Frequency error over the lock window (ppm) | 29.31 | 7.80 | | at most 20 (lock_typical, lock) |
| Static error, magnitude of the window's mean (ps) | 36.19 | 9.38 | 5.17 | at most 40 (static_phase_error) |
| Mean of the window's first 20 cycles, last 20 (ps) | -30.6, -41.8 | +8.5, +10.2 | | |
| Drift of the mean across the lock window (ps) | 11.17 | 1.73 | | |
| Detector error peak to peak in the lock window (ps) | 34.0 | 15.0 | | |
| First pumped error (ps) | -3.0 | -12.1 | wanted -5.2 | |
| First error after the step, from the window's mean (ps) | -199.3 | -203.3 | -197.4 | |
| Step response against the model (%) | 17.02 | 1.84 | | at most 20 (model_agreement) |
| vtune, start and mean over the last four cycles (mV) | 804.41, 799.56 | 794.88, 795.00 | 794.88 | |
| CPU of the run (s) | 5890 | 723 | | |

The rows of the window's halves and of vtune were computed from the run's files after the run, with the function (run_trace) that the target now uses to print them. The stand-in settling run repeats the loop bench's figures at tt in the Closed loop notes to the last digit, so the two benches start from the same presets and placement.

Step response, as the loop bench computes it (detector error less the lock window's mean, cycle by cycle after the step, in ps):

| Cycle | Whole | Settling | Model | Cycle | Whole | Settling | Model |
|---|---|---|---|---|---|---|---|
| 1 | -199.3 | -203.3 | -197.4 | 21 | +29.6 | +19.3 | +17.2 |
| 2 | -200.3 | -187.7 | -195.0 | 22 | +27.4 | +16.3 | +14.3 |
| 3 | -183.5 | -174.4 | -173.5 | 23 | +33.9 | +11.6 | +21.8 |
| 4 | -171.0 | -147.1 | -147.7 | 24 | +31.1 | +20.2 | +17.4 |
| 5 | -144.1 | -121.8 | -132.6 | 25 | +39.3 | +24.9 | +24.3 |
| 6 | -127.7 | -109.4 | -118.3 | 26 | +33.9 | +22.7 | +20.1 |
| 7 | -104.6 | -97.8 | -94.2 | 27 | +39.9 | +18.7 | +26.5 |
| 8 | -91.4 | -76.0 | -71.8 | 28 | +36.9 | +23.9 | +21.1 |
| 9 | -69.1 | -57.6 | -62.6 | 29 | +43.2 | +28.8 | +27.2 |
| 10 | -58.2 | -48.6 | -55.1 | 30 | +39.2 | +23.9 | +22.2 |
| 11 | -41.5 | -43.3 | -38.1 | 31 | +43.7 | +18.9 | +28.0 |
| 12 | -34.5 | -28.5 | -22.8 | 32 | +38.9 | +24.0 | +22.0 |
| 13 | -17.8 | -16.8 | -19.7 | 33 | +45.6 | +28.4 | +27.6 |
| 14 | -13.5 | -14.1 | -17.7 | 34 | +40.6 | +24.2 | +22.3 |
| 15 | -1.4 | -13.1 | -5.7 | 35 | +45.2 | +19.9 | +27.7 |
| 16 | +0.3 | -2.5 | +5.0 | 36 | +39.8 | +25.1 | +21.4 |
| 17 | +12.6 | +9.1 | +4.3 | 37 | +45.8 | +29.1 | +26.8 |
| 18 | +12.6 | +4.7 | +2.8 | 38 | +39.9 | +24.7 | +21.2 |
| 19 | +21.1 | +4.4 | +11.8 | 39 | +45.6 | +19.2 | +26.5 |
| 20 | +19.8 | +12.2 | +9.0 | 40 | +40.1 | +23.3 | +20.0 |

## What the run shows

The whole loop holds lock and answers the step: the first error after the step is -199.3 ps against the model's -197.4, and over the first 16 cycles the three responses stay within about 25 ps of each other. Its lock window, though, has not settled. The mean error fell from -30.6 ps over the window's first 20 cycles to -41.8 ps over its last 20, which is where the 29 ppm and the 11 ps of drift come from, and vtune fell steadily from 804.41 mV at the start to 799.56 mV at the end, about 740 ppm of ring frequency at 137.5 MHz/V. The stand-in run's vtune stayed within 0.2 mV of its start.

The ring itself speeds up after the transient starts. We ran the ring fixture of the osc bench alone (band 9, vctrl held at 804.41 mV, 1.2 us from the operating point, `ngspice -b` on the target's header and netlist, 237 CPU s) and measured its frequency over 80 ns windows. It rose from 912.53 MHz at 20 ns to 912.72 MHz at 1.12 us, about 210 ppm, at a falling rate (60 ppm in the first 100 ns, under 10 ppm a 100 ns at the end), while the means of vtune, pg, pg_filtered and vring held within 0.02 mV. A 600 ns run of the same fixture with every node saved points to the off band capacitors of the ring's second stage, whose plates the operating point leaves some 0.45 V below those of the other stages and which climb slowly through their switches' junctions. Starting every off plate at 0.5 V did not remove the creep (failure note Loop: the transistor ring crept faster through the whole run). In the loop the creep is larger, and the loop follows it like a frequency ramp, with a phase error that grows while the ramp lasts. The stand-in ring has none. The 600 ppm that the transistor run's ring gained in the first 20 ns after the reference's first edge (failure note Loop: the ring measured before the reference ran read 600 ppm slow) may be the start of the same creep, which we have not checked.

The whole run's lock figures are therefore a measure of the ring's creep at the start of a transient, not of the loop's static error, and they are not a result against static_phase_error or lock. A settled figure needs a start in which the ring's slow state has settled, and then one more run of about 2 CPU-hours. The failure note Loop: the transistor ring crept faster through the whole run gives the ways we see to get that start. The step error of 17.0 % has the same cause in part, because the window's mean that the response is taken from is still moving: from cycle 17 on, the whole run's response lies 8 to 20 ps above the model's.

## CPU time

| CPU s, tt | |
|---|---|
| block extraction (two ngspice) | 179 |
| ring probes, two | 350 |
| whole-transistor settling run | 5890 |
| settling run with stand-ins | 723 |
| whole target, Python included | 7148 |

The whole-transistor settling run took 5890 CPU s for 1.84 us of simulated time, 3.2 CPU s a nanosecond, against the 1.5 to 2.4 of the loop bench's transistor runs in the Closed loop notes. It saves vco_out throughout, which the ring's measurement in the lead-in needs. The machine was shared with other runs, and the CPU time notes found such figures moving by up to a factor of two with the load.

## Results at tt, extracted pump

From `make whole-loop` on 2026-12-21 at commit b96b93c, tt, with the pump from its extraction (build/layout/cp.spice, the layout of that commit, before the sense and trim track rules of the Charge pump layout notes) and every other block from its schematic. The presets came from the same block runs on the extraction: band 9, coarse 1, G 101.500, bbtrim 84 and trim 0.9027 V, with the model's static error at +24.14 ps. Two probes put the ring at -11 ppm from 912.5 MHz at vtune 0.80444 V.

| Figure | Whole transistors | Settling run (stand-ins) | Model | Limit (specification) |
|---|---|---|---|---|
| Frequency error over the lock window (ppm) | 39.18 | 0.48 | | at most 20 (lock_typical, lock) |
| Static error, magnitude of the window's mean (ps) | 24.78 | 23.74 | 24.14 | at most 40 (static_phase_error) |
| Drift of the mean across the lock window (ps) | 13.68 | 0.51 | | |
| Detector error peak to peak in the lock window (ps) | 43.1 | 10.2 | | |
| First pumped error (ps) | +26.6 | +18.0 | wanted +24.1 | |
| First error after the step, from the window's mean (ps) | -199.7 | -205.0 | -197.4 | |
| Step response against the model (%) | 17.76 | 3.42 | | at most 20 (model_agreement) |
| CPU of the run (s) | 5054 | 847 | | |


The extracted pump moves the static error from about 9 ps to about 24 ps in all three (the stand-in run, the whole run and the model), because its zero-charge offset moves from +12.5 to +27.8 ps at tt (Closed loop notes, Reference spur). The static error of the whole run agrees with the settling run's within 1 ps and with the model's within 0.7 ps, and its step response follows the model's over the first 16 cycles within about 20 ps. The lock window shows the same ring creep as the schematic run: the window's mean drifts by 13.7 ps, and the frequency error of 39 ppm misses the specification's 20 ppm on this run. The loop bench's rows, which CI takes from the two-run form, are met. Until the ring's slow state is settled at the start, the whole run's frequency error stays an open item in signoff/pending.

The whole-transistor settling run took 5054 CPU s, and the target 6484 CPU s (about 1.8 CPU-hours) in all.

## Results at tt, extracted pump with the larger comparator

From `make whole-loop` on 2026-12-21 at commit b4ce6fb, tt, with the pump from its extraction after the comparator's offset fix (failure note Pump: the comparator's offset at low vctrl took two mismatch samples past 2 %) and every other block from its schematic. The presets were band 9, coarse 1, G 101.500, bbtrim 79 and trim 0.9089 V, with the model's static error at +17.64 ps. Two probes put the ring at -20 ppm from 912.5 MHz at vtune 0.80447 V, and the whole run's own lead-in measured -19.7 ppm.

| Figure | Whole transistors | Settling run (stand-ins) | Model | Limit (specification) |
|---|---|---|---|---|
| Frequency error over the lock window (ppm) | 32.96 | 3.48 | | at most 20 (lock_typical, lock) |
| Static error, magnitude of the window's mean (ps) | 26.48 | 21.69 | 17.64 | at most 40 (static_phase_error) |
| Mean of the window's first half, last half (ps) | -20.8, -32.1 | +21.3, +22.1 | | |
| Drift of the mean across the lock window (ps) | 11.33 | 0.85 | | |
| Detector error peak to peak in the lock window (ps) | 37.8 | 12.0 | | |
| First pumped error (ps) | +17.9 | +12.4 | wanted +17.6 | |
| First error after the step, from the window's mean (ps) | -199.0 | -204.5 | | |
| Step response against the model (%) | 17.89 | 2.37 | | at most 20 (model_agreement) |
| vtune, start and mean over the last four cycles (mV) | 804.47, 799.57 | 794.83, 794.94 | 794.83 | |
| CPU of the run (s) | 4520 | 416 | | |

![Detector error of the whole-transistor run over the settling run's, tt, extracted pump, make whole-loop on 2026-12-21 at commit b4ce6fb](plots/whole_loop.png)

The run repeats what the earlier one on the extraction showed. The whole loop holds lock and answers the step, and its step error (17.9 %) is within the specification's 20 %. Its lock window is still moving with the ring's creep: the mean fell by 11.3 ps across the window and vtune by 4.9 mV, so the frequency error of 33 ppm misses the specification's 20 ppm in this run and stays on the pending list (whole-loop-lock). The window's mean has the opposite sign in the two runs, and its magnitude of 26.5 ps is within the specification's 40 ps. The target took 5225 CPU s in all (block extraction 88 s, ring probes 196 s), on a machine shared with one CI run for the last 40 minutes.
