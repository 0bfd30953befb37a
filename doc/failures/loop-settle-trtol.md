# Loop: the settling run's detector edges scattered at trtol 7

Both loop decks hold the logic's d_cosim image and its bridges, so ngspice lowers trtol from its default of 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every loop log). The block extraction's decks hold none, so they run at 7 unless they set trtol themselves. We set it back to 7 with `set xtrtol=7` in a copy of the settling deck of the tt bench run (schematic with the extracted pump, 2026-12-21, at 0a20098). It took 100693 Newton iterations and 368 CPU-s, against 176803 and 526 s for an unchanged copy, but its lock window was no longer the same loop:

| Figure | trtol 1 | trtol 7 |
|---|---|---|
| Static error (ps) | 14.75 | 8.24 |
| Detector error peak to peak in the lock window (ps) | 11.9 | 46.6 |
| Spread of each of the four sawtooth phases (ps) | 3.4 to 5.1 | 24.7 to 32.0 |
| Step response against the model (%) | 4.87 | 11.6 |

The settling run's step is capped at 100 ps. At trtol 7 two thirds of its steps sit at that cap and most of the others are 30 to 100 ps long, while at 1 the reference edges are taken in steps of 5 to 20 ps. The detector's edges then come out some 15 ps either way from cycle to cycle, and the mean error moved by 6.5 ps. At trtol 2 the run still gave 12.11 ps of static error and a 16.2 ps sawtooth, against 14.99 ps and 9.7 ps at trtol 0.5 and 14.75 ps and 11.9 ps at 1.

The settling run keeps trtol 1. Only the transistor run sets it back, because its 20 ps cap bounds every step there. In a copy of the tt transistor deck, trtol 7 moved the ring's frequency by 115 ppm, the first pumped error by 0.5 ps and the first pair's vctrl change by 0.01 mV, which is about what a 40 ps cap at trtol 1 moves them by.
