# Closed loop

The loop bench (`signoff sim signoff/rawtide.toml loop --corner tt`, command `python3 -m benches.loop`) closes the whole PLL in ngspice at N = 18, F = 0.25, which is 912.5 MHz from 50 MHz. At this word the accumulator runs 0.25, 0.5, 0.75, 0, so without the DTC the detector would see a sawtooth of 0.75 of a ring period (822 ps). The modulator's RTL runs inside the deck through d_cosim (Icarus), and its outputs reach the analog blocks through the kit's sky130_fd_sc_hd__buf_2 cells of the IP top (spice/top.spice). The run's log carries the image's own start line, and the bench fails without it.

## Presets

The loop starts from calibrated codes and voltages, which the bench takes from the block decks run at the same corner, side by side. The tt column is from the loop bench in the CI run of 2026-12-20, schematic:

| Preset | From | tt |
|---|---|---|
| band, lock voltage, ring gain | osc bench: the band that reaches 912.5 MHz nearest vtune = 0.85 V, interpolated | band 8, 0.808 V, 79 MHz/V |
| coarse, DTC gain G | dtc deck's coarse search alone: its chosen setting, and one ring period over the step between codes 0 and 127 | coarse 2, G = 95 (11.56 ps a code) |
| DTC offset O | none yet | 0 |
| trim voltage | pump bench: the settled trim at the lock voltage, interpolated | 0.909 V |

vctrl, vtune and the trim node start at these voltages, and the PFD's latches start idle. The pump stays disabled (pump_enable low, which steers both currents into the dummy node) until half a reference period after the reference source starts, as the sequencer will hold it until the bias is up: by then the first ref_dtc edge has reset the detector, whose dn the divider's earlier edges had latched, and the first comparison that reaches vctrl is the intended 200 ps step. A short probe run with the pump off, whose reference starts after the divider's first edge, shows where the divider's edges fall and how long the reference path is. The reference is then started so that ref_dtc's edge comes 200 ps after the divider's second edge; the period that the first edge opens is a start-up period (see the failure note Loop: the transistor run started against the divider's start-up period at ss_hot).

## Two runs

With every block as transistors the loop takes 2.5 to 4 CPU seconds a simulated nanosecond (schematic: the runs in the failure note on CPU time, and a 20 ns probe at ff_cold that took 77 s on 2026-12-20), so a run that settles from 200 ps (about 3 us) would take hours a corner. The bench uses the specification's two-run form, and each figure says which run made it.

- The settling run has 140 reference cycles (2.8 us). The ring and the divider are stand-ins fitted to the osc bench at the corner: an XSPICE controlled oscillator at the ring's frequency over N + F, whose edges the logic image delays by (1 - a) ring periods, which is where the real divider's edge falls (benches/behavioural/). The output buffer is a load. Every other block is transistors, and the pump's trim loop runs throughout. It gives freq_error_ppm (the divider's frequency over the last 40 reference cycles against 50 MHz), static_error_ps (the magnitude of the mean of div_out minus ref_dtc over those cycles), sawtooth_pp_ps and settle_drift_ps (the change of the mean from the 40 cycles before).
- The transistor run has ten reference cycles with every block as transistors, started in lock with the reference 200 ps late. Two probes with the pump off set its vtune: the first measures the ring at the preset vtune and moves vtune by the frequency error over the table's gain, the second measures it there, and a secant through both gives the run's vtune. This is needed because the osc bench loads the ring a little differently from the loop, and its table holds two points of most bands' curves, which at ss_hot are far from straight. The second probe's divider edges, scaled to the new frequency, place the reference. The run gives cycle_count_errors (divider periods, from the reference's start, whose ring cycles differ from the modulator's ratio), correction_sign_errors (1 if vctrl moves the wrong way for the start error) and power_mw (the mean supply power, output buffer included).

The divider takes a new ratio with no latency: the p that the logic sets after a div_clk edge governs the period that edge opens (divider bench, and the failure note Divider: ratio latency with div_out at the first mod_out). The modulator's code for the next reference edge uses the accumulator after its add, so divider edge k + 1 comes a periods early and the DTC delays reference edge k + 1 by (1 - a) periods.

## Figures

From the CI run of 2026-12-20 on commit c5f4e3b (`make check`, `signoff run signoff/rawtide.toml`), schematic, every corner. The settling run's rows lock_typical, lock, static_phase_error and loop_sawtooth, and the transistor run's rows power, loop_cycle_count and loop_correction_sign, are met at every corner where they apply.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band | 8 | 12 | 3 |
| Preset vtune (V) | 0.808 | 0.722 | 1.036 |
| Coarse | 2 | 0 | 3 |
| G | 95 | 95 | 94 |
| Settling run: start error (ps) | -203 | -203 | -200 |
| Settling run: frequency error, last 40 cycles (ppm) | 4.49 | 8.11 | 1.54 |
| Settling run: static error (ps) | 11.1 | 24.5 | 3.4 |
| Settling run: detector error peak to peak (ps) | 15.5 | 15.6 | 12.7 |
| Settling run: drift of the mean from the 40 cycles before (ps) | 8.1 | 10.3 | 3.3 |
| Transistor run: ring at the preset vtune, from the osc table (ppm) | -4179 | -8992 | -325 |
| Transistor run: ring at the first correction (ppm) | -5 | -218 | 2 |
| Transistor run: vtune (V) | 0.856 | 0.876 | 1.039 |
| Transistor run: start error (ps) | -201 | -199 | -198 |
| Transistor run: count errors | 0 | 0 | 0 |
| Transistor run: divider periods checked | 11 | 11 | 11 |
| Transistor run: vctrl change over the run (mV) | -12.5 | -28.0 | -5.5 |
| Transistor run: correction of the wrong sign | 0 | 0 | 0 |
| Transistor run: supply power (mW) | 3.78 | 3.39 | 4.23 |

The error overshoots to about +45 ps at tt and then decays slowly (the lock transient plot), by a fifth to a quarter every 20 cycles. We read this as the slow pole-zero doublet that a zero at fc/5.5 leaves; the model, not built yet, will show whether that is the whole of it. So the mean over the last 40 cycles still moves by 3 to 10 ps from the 40 before, and static_error_ps is partly the doublet's tail. In runs of the loop bench on 2026-12-20 (`signoff sim signoff/rawtide.toml loop`, same circuits, tt, ss_hot and ff_cold), 160 cycles gave static errors of 9.8, 22.1 and 4.1 ps with drifts of 4.5, 6.0 and 1.5 ps, and 120 cycles gave 14.3, 28.5 and 2.5 ps with drifts of 12.7, 14.7 and 8.6 ps. 140 cycles is the compromise with CI's time.

At tt the ring runs 0.42 % slower in the loop than the osc bench's table says at the preset vtune, and at ss_hot 0.9 % (the transistor run's first probe in the CI run, schematic), where band 12 has only its two ends in the table. The settling run's stand-in is fitted to the table, so this offset does not reach it; the transistor run corrects it with its two probes.

## CPU time

CPU seconds of the loop bench in the same CI run, on 8 cores shared with the other benches (one ngspice thread a run):

| CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| presets: osc deck, dtc coarse search, pump deck | 305 | 271 | 338 |
| settling run | 1128 | 1066 | 1138 |
| transistor run (ten cycles) | 763 | 699 | 814 |
| whole bench, probes included | 2453 | 2259 | 2628 |

The whole CI run took 32 minutes on 8 cores and 188 CPU-minutes (187.0 user, 1.3 system, printed by .ci/run), so at least 94 minutes on 2 cores. An earlier CI run of the same circuits and benches (commit 85228d9), sharing the machine with other work, took 37 minutes and 210 CPU-minutes. That is over the aims of 30 minutes on 8 cores and 75 on 2. The loop bench is 122 of the 188 CPU-minutes, and its settling runs, 18 to 19 CPU-minutes each, start only after the presets (5 to 7 minutes) and set the time on 8 cores. What was done: the loop's dtc preset runs the dtc deck's coarse search alone (about 25 s against 265 s for the whole sweep), the loop decks run KLU without device bypass (bypass saved nothing and gave a wrong operating point), and the settling run has 140 cycles rather than 160. What would bring it within the aims, not done yet: a settling run that needs fewer cycles (the doublet's tail above), a cheaper transistor run (its two 40 ns probes and 230 ns of ring cost 15 to 19 CPU-minutes a corner), and a shorter pump deck, which CI runs 16 times (three corners, ten mismatch samples and three loop presets).

The swap runs from stand-ins to transistors, block by block, are in Loop swap runs (`make loop-swaps`, about 75 CPU-minutes, outside CI). Every step settled from 200 ps to a static error under 10 ps in 160 cycles.

## What the loop does not cover yet

pump_enable and hold come from constant sources through their kit buffers, because the sequencer is not built. step_error_pct needs the model and is not printed. O stays at 0: the second review showed that O gives the loop no handle on the bbpd's view, which the swap runs confirm, so it will leave the sign-LMS.
