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
