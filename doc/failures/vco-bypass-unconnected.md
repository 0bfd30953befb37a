# Ring: the logic's ring_bypass reached no circuit, and a slow supply ramp opened the gate filter's bypass early

rawtide_ctrl had an output ring_bypass, set by reset and cleared at the 164th reference edge after reset's release, which the logic notes said closes the ring's gate-filter bypass, and the model's lock_time assumed it. But rawtide_top and rawtide_core had no pin for it and the vco cell no input, so it drove nothing. The bypass was timed only by the cell's own timer, CSTART lifting the node start with the supply's slew and MNLEAK discharging it. After a slow ramp start fell while the supply was still rising, so the bypass opened before the reference had settled, and pg_filtered then crept with the filter's 110 us time constant. The start-up deck ran only 1 us and 10 us ramps, and the model's plant takes the ring settled with the bypass at the logic's count, so no bench showed it.

The ring_startup bench (signoff sim at the commit that added it, schematic) ramps the supply in 1 us, 100 us and 1 ms, releases reset as it reaches its value, and compares the ring's current over the band search's first count with its settled value. On the old cell the worst error after the 100 us and 1 ms ramps was 51.0 % at tt, 47.8 % at ss_hot and 53.5 % at ff_cold, all from the 100 us ramp, and 4.4, 7.8 and 1.3 % after the 1 ms ramp.

The fix brings ring_bypass through pin d_ring_bypass of rawtide_top and its sky130_fd_sc_hd__buf_2 to a new bypass input of the vco cell, so that the bypass is closed from reset to the logic's release whatever the ramp.

- First attempt: the timer removed, the logic's input alone on the bypass. The first count after the 100 us and 1 ms ramps was within 0.007 % at the three corners, but after a 1 us ramp at ss_hot the ring's reference was still starting at the release, and the filter held it: the ring was 3.0 % low 20 us after the release, where the timer alone had left 0.006 %.
- Second attempt, kept: the timer stays and only adds to the logic's input, through a NOR whose output drives the pfet half and, inverted, the nfet half. The first count is within 0.0093 % at the three corners after the 100 us and 1 ms ramps (0.041 % at ss, -40 C, 1.71 V), and the ring is within 0.02 % 20 us after the release after every ramp. The rows ring_startup and ring_startup_search_end hold both.

After a 1 us ramp the ring's reference is still starting during the first count at ss (36 % low at ss_hot), before and after the fix. No bypass can help that, and it is left as it stands (Ring oscillator notes, Start-up).
