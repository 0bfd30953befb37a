# CPU time

CI must run within 180 CPU-minutes in all, faults, logic and flow included, and .ci/run prints the whole run's figure. The plan's split gives the loop bench 20 CPU-minutes a corner, the model bench 5, the block decks and drift bench 40 in all, the pump's mismatch run 10, the faults 25, the logic bench 5, the flow 15, and the build and unit tests 5.

Each figure below is the user plus system time of one `signoff sim`, taken with /usr/bin/time on the schematic, with the machine shared with other work. The same deck's time moved by up to a factor of two between runs on 2026-12-21 as the load changed (the model bench's DTC search took 24 to 47 s at tt, and the loop's settling run 258 to 457 s in five runs of one form), so each figure is good to about that.

## The model and loop benches

Both benches run at commit e5aa508 on 2026-12-21, one run of each at each corner (runs named in the Model notes and the Closed loop notes).

| CPU s | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| model bench | 253 | 261 | 354 | 300 |
| loop bench | 1607 | 1028 | 1111 | 1200 |

The model bench misses its budget at ff_cold in this run, and the loop bench at tt.

| Model bench, CPU s | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring: 16 bands at 0.85 V, curves and chosen points | 59 | 55 | 99 |
| ring: impulse sensitivity and frozen noise | 24 | 26 | 40 |
| DTC: coarse search and bit codes | 58 | 66 | 68 |
| bbpd: three mismatch seeds and the trim's ends | 30 | 31 | 35 |
| divider | 20 | 22 | 26 |
| pump: balance, 20 cycles, static and noise | 28 | 21 | 32 |
| edge noise, filter, bias | 10 | 17 | 30 |
| the bench's own Python, the discrete path mostly | 23 | 23 | 21 |

| Loop bench, CPU s | tt | ss_hot | ff_cold |
|---|---|---|---|
| extraction: ring, DTC coarse search, nominal bbpd, divider, pump, filter, bias | 115 | 83 | 107 |
| model to lock, G settled, and its step response | under 1 | under 1 | under 1 |
| settling run (8 cycles of lead, 40 of lock window, 40 after the step) | 683 | 426 | 454 |
| transistor run, first start (a probe when the ring is off its curve) | 136 | 88 | 546 |
| transistor run, second start | 667 | 425 | none |

The transistor runs dominate. The whole transistor loop took 1.5 to 2.4 CPU seconds a simulated nanosecond in these runs, against 1.1 to 1.8 at tt at commit b01e528, and the settling run 0.23 to 0.37 against 0.13 to 0.23, although its simulated time fell from 99 cycles to 91. The core now carries the bbpd's delay trim, driven from the logic, which may be the extra cost, and the machine's load may be the rest. We have not separated the two. At tt both runs cost 1.2 to 1.6 times what they cost at the other two corners.

## What changed in the loop bench

| CPU s at tt | Form at b01e528 (`make lock-tt`) | This form |
|---|---|---|
| block decks | 79: its own ring, DTC coarse search, pump deck at four levels and filter AC, eight parameters typed | 115: the model bench's extraction, every parameter measured |
| settling run | 258, 16 cycles of lead | 683, 8 cycles of lead |
| transistor run | 65 and 307 | 136 and 667 |
| whole bench | 709 | 1607 |

- The pump runs once, at the lock voltage, in place of the pump bench's four levels.
- The loop's extraction leaves out every noise run, the DTC's bit codes and the bbpd's mismatch seeds, which the transistor runs do not need. The model bench's extraction at the same corner costs about twice as much.
- The settling lead is 8 cycles, half the earlier 16, because the model's static error now carries the pump's charge.
- The bbpd's trim step comes from its delay at codes 0 and 127 in two short runs each bench, rather than from bisecting the offset there, which had cost 22 s.
- Every DTC run drops one of its two start-up cycles, since the second already matched the third within 0.01 ps.

The transistor run still starts twice at tt and ss_hot, because the ring in the loop runs 0.45 % and 0.96 % slower than the model bench's ring curve. A ring table that the core's ring meets within 0.2 % would save the first start, 90 to 140 s a corner.

## Other benches

Measured at tt alone on 2026-12-21 before the model bench's extraction landed, by the runs named in the earlier form of these notes. These benches were not run again here.

| Bench | CPU s at tt | What ran |
|---|---|---|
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

The drift, refspur and flow benches were not measured.
