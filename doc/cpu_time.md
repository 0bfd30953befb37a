# CPU time

CI must run within 180 CPU-minutes in all, faults, logic and flow included, and .ci/run prints the whole run's figure. The plan's split gives the loop bench 20 CPU-minutes a corner, the model bench 5, the block decks and drift bench 40 in all, the pump's mismatch run 10, the faults 25, the logic bench 5, the flow 15, and the build and unit tests 5.

Each figure below is the user plus system time of one `signoff sim`, taken with /usr/bin/time on the schematic, on 2026-12-21, with the machine shared with other runs. The same deck's time moved by up to a factor of two between runs as the load changed, so each figure is good to about that.

## By bench

| CPU s | tt | ss_hot | ff_cold | Budget a corner | Run |
|---|---|---|---|---|---|
| loop | 1621 | 1113 | 1841 | 1200 | tt and ff_cold at 5ec8f7f, ss_hot at 2e6a8ae |
| model | 282 | 289 | 341 | 300 | 0570c3b |
| drift | 238 | 222 | 237 | 240 | 0570c3b |
| dtc | 346 | 270 | 281 | 180 | 6c14d8a |
| osc | 118 | 116 | 146 | 240 | the ring's gate filter, ff7cbc5 |
| bbpd | 57 | 61 | 78 | | tt at 94c7a11, the others at 6c14d8a |
| ring_startup | 14 | 15 | 15 | | 066e3f6, with the machine otherwise loaded by other benches |
| logic (no corners) | 78 | | | 300 | b634b1a |
| make characterise (model, osc, dtc and bbpd at tt, outside CI) | 677 | | | | 2e6a8ae |

The loop bench misses its share at tt and ff_cold, and the model and dtc benches at some corners.

## The whole run

Two CI runs of 2026-12-21 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, nothing else running) took 175.8 CPU-minutes on commit 1941ffd and 153.6 on commit 46b1f41, whose benches are the same apart from the grouping of the ring's noise sources, against the budget of 180. Both took about half an hour of wall time. The benches' own figures:

| CPU s in the CI runs (1941ffd / 46b1f41) | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (cpu_s) | 1496 / 1253 | 1509 / 1296 | 1673 / 1408 |
| model (cpu_s) | 246 / 243 | 273 / 252 | 353 / 297 |
| drift (cpu_s) | 258 / 201 | 244 / 194 | 258 / 198 |

The same work took 13 % less CPU time in the second run, which shows how much the figure moves with the machine's state. The planted faults ran the model bench and the bbpd bench at all three corners and the logic bench once, about 330 s of wall time and 17 CPU-minutes. The first run left only 4 CPU-minutes of room. The ways we see to win more are a ring curve that the loop's ring meets within 0.2 % at ss_hot (one probe, 92 s), a dtc bench loaded by the bbpd's input stage alone (about 60 % of its 15 minutes, if that stage is agreed to be the next stage), and a shorter settling run once the step window is judged in fewer cycles.

## The loop bench

| Loop bench, CPU s | tt | ss_hot | ff_cold |
|---|---|---|---|
| extraction: ring, DTC coarse search, nominal bbpd, divider, pump, filter, bias | 147 | 100 | 175 |
| settling run (8 cycles of lead, 40 of lock window, 40 after the step) | 686 | 450 | 776 |
| transistor run, probe start | none | 92 | none |
| transistor run | 781 | 465 | 876 |

The transistor run and the settling run dominate, and they run side by side, so the bench's wall time is about half its CPU time on a free machine. The transistor run now starts within 0.2 % of the ring's curve at tt and ff_cold and needs no probe there, which saved 90 to 140 s a corner against the first form. At ss_hot the ring still starts 0.38 % off and takes one probe.

## The model bench

The ring chain's decks (16 bands, the chosen curves, the vring probe, the impulse sensitivity and the frozen noise) take 110 to 130 s, the DTC's coarse search and bit codes 60 to 66 s, the three bbpd mismatch seeds 27 to 30 s and the divider 20 to 28 s. The bench's own Python, mostly the discrete path's lock and spur runs, takes 16 to 18 s.

## The drawn pump's run of 2026-12-21

The CI run on commit 409b379 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores) took 196.8 CPU-minutes and 41 minutes of wall time, over the budget of 180. For its first 28 minutes it shared the machine with one other ngspice run (the whole-transistor settling run). This is the first run in which every bench simulates the pump from its extraction, with the drawn pump's own configuration (signoff/cp.toml) beside the loop's and the reference spur bench added.

| CPU s in the CI run (409b379) | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (cpu_s) | 1641 | 1609 | 1873 |
| model (cpu_s) | 271 | 276 | 366 |
| drift (cpu_s) | 222 | 208 | 216 |
| refspur (cpu_s) | 74 | 67 | 78 |

At ss_hot the loop's transistor run took one ring probe (139 s), because its ring started 0.38 % off the table. The pump bench takes 67 to 77 CPU-s a run on the extraction, against 43 to 53 s on the schematic (the pump bench alone at each corner, Charge pump layout notes). It runs 13 times in signoff/rawtide.toml (three corners and ten mismatch samples) and 6 times in signoff/cp.toml (three corners and the comparator fault's three), an estimated 21 to 24 CPU-minutes in all. signoff/cp.toml's drc, lvs and pex take under half a minute.

The loop bench took 7 to 33 % more than in the two earlier runs, and the machine's load moved such figures by up to 13 % before. The overrun stands in signoff/pending (ci-cpu). The ways we see to win it back are the same as before (a ring curve that the loop's ring meets at ss_hot, a lighter load on the dtc bench, a shorter settling run) and a shorter pump bench.

## Reused block decks

The model bench, the loop bench's block extraction and the reference spur bench run their block decks through one cache (Model notes, The model bench). A deck that has already run with the same text, the same instantiated subcircuits, kit files, simulator and start-up file takes the earlier run's log and files. The figures below come from `signoff sim signoff/rawtide.toml model --corner tt` on 2026-12-21 at commit 3177aa3, one after another on the machine shared with two other runs, and each printed the same figures as a run with an empty cache.

| Model bench at tt, CPU s (/usr/bin/time) | |
|---|---|
| empty cache | 302 |
| after the loop bench's block extraction at the same corner (6 decks reused: bias, DTC search, ring preset, divider, pump balance, pump) | 176 |
| every deck reused | 25 |
| in a copy with the planted fault lpf_c2_decimal (10 decks reused, phase_margin 35.9 degrees, caught) | 139 |

The loop bench's own block extraction at tt took 145 to 155 CPU-s with an empty cache and none when every deck was reused, with the same presets. The fault's model bench is simulated at three corners in CI, so the planted filter fault costs about 8 CPU-minutes less, and the main run saves about 2 minutes a corner between the model and loop benches.

## Step control of the loop bench

ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as a deck holds an XSPICE device, and prints "Reducing trtol to 1 for xspice 'A' devices". Both loop decks hold the logic's d_cosim image and its bridges, so both ran at 1. The block extraction's decks hold no XSPICE device, and all of them but the DTC's, which sets trtol = 1 and reltol = 2e-4 itself, run at 7. At trtol 1 the transistor run was bound by its truncation error rather than by its 20 ps cap. Only 19 % of its steps sat at the cap, and a quarter of its solves were thrown away. The transistor run now sets trtol back to 7 with `set xtrtol=7`, and its log says "Override trtol to 7 for xspice 'A' devices". It keeps the 20 ps cap, which gives some 55 steps a ring period, and 86 % of its steps now sit at the cap. The settling run keeps trtol 1 and its 100 ps cap.

### Candidates on copies of single decks

Each candidate ran on a copy of one deck of the bench run at tt on 2026-12-21 (`signoff sim signoff/rawtide.toml loop --corner tt`, schematic with the extracted pump, commit 0a20098), with `rusage all` added, one ngspice a deck. Its figures come from the bench's own measurement code. The count of Newton iterations does not depend on the machine's load, while the CPU seconds (user and system, /usr/bin/time) of one deck moved by up to two thirds between runs (the unchanged transistor deck took 778 s in the bench and 470 s in its copy).

| Deck, change | Accepted, rejected steps | Newton iterations | CPU s | Figures |
|---|---|---|---|---|
| transistor run as it was (20 ps cap, trtol 1) | 22580, 8011 | 112666 | 470 | ring -1489 ppm from its curve, first pumped error -200.4 ps, vctrl change -2.69 mV, 4.693 mW, no count or sign error |
| transistor run, 40 ps cap | 22083, 10057 | 119708 | 784 | -1399 ppm, -200.8 ps, -2.70 mV, 4.693 mW, none |
| transistor run, trtol 7 | 13994, 704 | 62094 | 420 | -1604 ppm, -199.9 ps, -2.68 mV, 4.696 mW, none |
| settling run as it was (100 ps cap, trtol 1) | 37839, 10483 | 176803 | 526 | 3.34 ppm, static error 14.75 ps, drift 1.06 ps, sawtooth 11.9 ps, step against the model 4.87 %, first error after the step -193.4 ps |
| settling run, 200 ps cap | 31865, 11377 | 163873 | 546 | 3.74 ppm, 14.65 ps, 1.19 ps, 11.5 ps, 5.53 %, -204.1 ps |
| settling run, 400 ps cap | 29453, 11699 | 161580 | 533 | 4.68 ppm, 14.61 ps, 0.98 ps, 11.6 ps, 4.44 %, -203.0 ps |
| settling run, 1 ns cap | 27552, 11455 | 167763 | 560 | 6.02 ppm, 14.01 ps, 3.59 ps, 121.6 ps, 41.2 %, -223.7 ps |
| settling run, trtol 0.5 | 45945, 14638 | 214037 | 482 | 3.16 ppm, 14.99 ps, 1.05 ps, 9.7 ps, 5.51 %, -202.9 ps |
| settling run, trtol 2 | 31175, 7179 | 145801 | 381 | 0.83 ppm, 12.11 ps, 0.91 ps, 16.2 ps, 2.67 %, -205.2 ps |
| settling run, trtol 7 | 22559, 2491 | 100693 | 368 | 3.71 ppm, 8.24 ps, 1.95 ps, 46.6 ps, 11.6 %, -212.7 ps |

A longer cap saves nothing in the transistor run, because the rejected steps rise as the accepted ones fall. At trtol 7 it needs 45 % fewer iterations, and its figures move by about as much as the 40 ps cap moves them. Its ten detector errors, cycle by cycle, differ from the run as it was by 14.5 ps at most at trtol 7 and by 12.4 ps with the 40 ps cap, in opposite directions. They follow the ring, whose frequency moved by 115 and 90 ppm.

In the settling run a longer cap saves under 9 % of the iterations, because the quiet part of each reference period is cheap, and it saved no CPU time that we could measure. We left it at 100 ps. The run at trtol 0.5 serves as the reference for the settling run's own numerical spread. Against it the run as it was differs by 0.24 ps of static error, 2.2 ps of sawtooth, 0.6 % of step error and 9.5 ps in the first error after the step, and the 200 ps cap by about as much. Any trtol above 1 moves the lock window by more than that (failure note Loop: the settling run's detector edges scattered at trtol 7).

### The bench before and after

Both columns of each corner come from `signoff sim signoff/rawtide.toml loop --corner CORNER --out build/signoff/loop_CORNER -j 1` on 2026-12-21, schematic with the extracted pump, before at commit 0a20098 and after at bca8fc7, one corner at a time. The settling run's deck did not change, and all of its figures came out the same to the last printed digit.

| Figure | Run | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| freq_error_ppm (rows lock_typical and lock) | settling | 3.34 | 3.34 | 0.34 | 0.34 | 12.02 | 12.02 |
| static_error_ps (row static_phase_error) | settling | 14.75 | 14.75 | 28.47 | 28.47 | 2.12 | 2.12 |
| settle_drift_ps (project row loop_settle_drift) | settling | 1.06 | 1.06 | 0.15 | 0.15 | 3.47 | 3.47 |
| sawtooth_pp_ps (project row loop_sawtooth) | settling | 11.86 | 11.86 | 11.34 | 11.34 | 15.26 | 15.26 |
| step_error_pct (row model_agreement) | settling and model | 4.87 | 4.87 | 4.60 | 4.60 | 6.85 | 6.85 |
| Ring against its curve at the preset vtune (ppm) | transistor | -1489 | -1604 | -3818 | -3916 | +1332 | +1061 |
| Ring after the probe's correction (ppm) | transistor | | | -1 | +67 | | |
| First pumped error, wanted -200 (ps) | transistor | -200.4 | -199.9 | -204.2 | -201.9 | -198.7 | -197.6 |
| vctrl change from the first pair (mV) | transistor | -2.69 | -2.68 | -3.52 | -3.47 | -1.98 | -1.96 |
| correction_sign_errors (project row loop_correction_sign) | transistor | 0 | 0 | 0 | 0 | 0 | 0 |
| cycle_count_errors (project row loop_cycle_count) | transistor | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw (row power) | transistor | 4.693 | 4.696 | 4.072 | 4.073 | 5.482 | 5.487 |
| CPU s, block extraction | | 130 | 106 | 134 | 90 | 138 | 117 |
| CPU s, settling run | | 706 | 438 | 652 | 385 | 565 | 415 |
| CPU s, ring probe | | | | 133 | 58 | | |
| CPU s, transistor run | | 778 | 279 | 624 | 254 | 714 | 277 |
| CPU s, whole bench (cpu_s) | | 1617 | 826 | 1546 | 789 | 1420 | 812 |

The whole bench took 43 to 49 % less CPU time, but much of that came from the machine. The unchanged settling run took 26 to 41 % less in the same runs, and the unchanged block extraction 15 to 33 % less. The Newton iterations of copies of the transistor decks (tt on the decks above, ss_hot and ff_cold on the decks of these bench runs, `rusage all` added) give the saving at an equal load:

| Transistor deck | Iterations before | Iterations after | Saved |
|---|---|---|---|
| tt, the run | 112666 | 62094 | 45 % |
| ss_hot, the ring probe | 18786 | 11300 | 40 % |
| ss_hot, the run from the corrected vtune | 98682 | 59124 | 40 % |
| ff_cold, the run | 133327 | 70236 | 47 % |

The two ff_cold copies ran side by side and took 654 and 365 CPU-s, 44 % less. If the transistor run's CPU time goes with its iterations and the rest of the bench stays as it was in the before runs, the bench takes 1265 s in place of 1617 at tt (22 % less), 1240 in place of 1546 at ss_hot (20 %) and 1079 in place of 1420 at ff_cold (24 %). ss_hot is at the 20 % line, because its settling run, which did not change, is the largest share there.

At ff_cold the ring's offset from its curve moved by 271 ppm, more than at tt, and stayed well inside the 0.2 % beyond which the run takes a probe. After the probe at ss_hot the ring started 67 ppm fast, where it had started 1 ppm slow, because the one correction takes the curve's gain and no secant.

A 200 ps cap in the settling run saved 6 % of its iterations at ss_hot (165966 to 156402) and moved the lock window's first error by 2.8 ps there and the frequency error by 1.7 ppm at ff_cold (copies of the before decks), so we did not take it. A 30 ps cap in the transistor run at trtol 7 (copies of the after decks) saved 19 % of the iterations at ss_hot and 7 % at ff_cold, but moved the ring by -419 and -253 ppm and the first pumped error at ff_cold by 6.3 ps. At tt it put the ring 2030 ppm slow of its curve, beyond the 0.2 % at which the run takes a probe. The cap stays at 20 ps. The ring probe at ss_hot is still needed, since the transistor ring started 0.39 % slow of its curve there after the change too. That curve comes from the model bench's extraction, which the loop bench calls and which we did not change.

## The runs of d7f7609 and 8ee102e

Both runs are `bash .ci/run` in a clean clone with an empty HOME on 8 cores, with the deck cache, the transistor run at trtol 7 and the larger comparator in. The benches and circuits of the two commits are the same (8ee102e changes docs and the pending list only). The run on d7f7609 shared the machine with one whole-transistor settling run (`make whole-loop`) for all but its last minutes and took 180.5 CPU-minutes and 38 minutes of wall time. The run on 8ee102e had the machine to itself and took 106.5 CPU-minutes and 25 minutes. With one extra ngspice beside it the same work took 1.7 times the CPU time, so we judge the budget on a run with nothing else on the machine.

| CPU s in the CI run on 8ee102e | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (cpu_s) | 624 | 636 | 722 |
| loop: settling run, transistor run, ring probe, block extraction | 339, 235, none, 48 | 342, 229, 45, 18 | 410, 262, none, 48 |
| model (cpu_s) | 160 | 192 | 198 |
| drift (cpu_s) | 170 | 162 | 167 |
| refspur (cpu_s) | 56 | 51 | 55 |

The loop and model benches reused 3 to 6 and 0 to 3 decks of each other's at each corner. In the run on d7f7609 the loop bench took 1246 to 1418 s a corner and the model bench 267 to 359 s.
