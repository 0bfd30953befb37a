# CPU time

CI must run within 180 CPU-minutes in all, faults, logic and flow included, and .ci/run prints the whole run's figure. The plan's split gives the loop bench 20 CPU-minutes a corner, the model bench 5, the block decks and drift bench 40 in all, the pump's mismatch run 10, the faults 25, the logic bench 5, the flow 15, and the build and unit tests 5.

## Measured by bench

Each figure is the user plus system time of one `signoff sim signoff/rawtide.toml BENCH --corner tt`, taken with /usr/bin/time on 2026-12-21 on the schematic, with the machine shared with other work. Only tt was run. The same deck's time moved by up to 75 % between runs on that day (the loop's settling run took 258, 335, 360, 446 and 457 s), so each figure is good to about that.

| Bench | CPU s at tt | What ran |
|---|---|---|
| loop | 709 | the whole bench, run by `make lock-tt` at commit b01e528 (table below) |
| pump | 505 | the nominal run and the ten mismatch samples of pump_mismatch_mc, about 45 s each |
| dtc | 149 | the coarse search and every code at the chosen setting |
| divider | 93 | ratios 16 to 20 at the top band |
| osc | 78 | 16 bands at 0.4 and 1.3 V and five points of band 8 |
| logic | 61 | the cocotb cases and the Icarus reset test, no corners |
| pfd | 44 | |
| bbpd | 14 | |
| bias | 3 | |
| lpf | 2 | |
| outbuf | 2 | |

The model, drift, refspur and flow benches are not on main and were not run.

## The loop bench

| CPU s at tt | Form of 2026-12-20 (CI run) | This form (`make lock-tt` at b01e528, 2026-12-21) |
|---|---|---|
| block decks | 305 (osc deck, dtc coarse search, pump deck) | 79 (ring at 0.85 V for every band and five points of one, dtc coarse search, pump deck, filter AC) |
| model | none | 0.6 |
| settling run | 1128 (140 cycles from 200 ps) | 258 (16 cycles of lead, 40 of lock window, 40 after the step) |
| transistor run | 763 (two probes of 40 ns, then ten cycles) | 65 (the first start, which served as a probe) and 307 (ten cycles) |
| whole bench | 2453, about 41 minutes | 709, 11.8 minutes |

Two earlier runs of this form on the same day, with more of the machine busy, took 967 and 1158 s (16.1 and 19.3 minutes), so the bench is within its 20 minutes a corner at tt in each run we made, with 0.7 minutes to spare in the slowest. What brought it there:

- The settling run starts at the model's lock point, so the static and frequency error come from a lock window after 16 cycles of lead rather than after the tail of a 200 ps step, and the step response is judged over its first 40 cycles.
- No probe run places the reference. Each run places it from its own lead-in (Closed loop notes, Placing the reference).
- The transistor run measures its ring in its own lead-in and starts once more only when the ring is more than 0.2 % off its curve. At tt on main it was 0.43 % off and started again, which cost 65 s. With the osc bench that loads the ring as the core does, that second start should go.
- The ring deck measures the points the model needs and no more, and the filter is one AC run.

Still open: the pump deck (35 s of the loop's block decks) runs all four levels, where the loop needs one, and the ring's 16 runs at 0.85 V take 25 s. Once the model bench's extraction lands, the loop bench runs it in place of its own decks, and its cost then depends on what that extraction measures. ss_hot and ff_cold have not been measured in this form.
