# Ring: the logic's ring_bypass reached no circuit, and a slow supply ramp opened the gate filter's bypass early

rawtide_ctrl had an output ring_bypass, set by reset and cleared at the 164th reference edge after reset's release, which the logic notes said closes the ring's gate-filter bypass, and the model's lock_time assumed it. But rawtide_top and rawtide_core had no pin for it and the vco cell no input, so it drove nothing. The bypass was timed only by the cell's own timer, CSTART lifting the node start with the supply's slew and MNLEAK discharging it. After a slow ramp start fell while the supply was still rising, so the bypass opened before the reference had settled, and pg_filtered then crept with the filter's 110 us time constant. The start-up deck ran only 1 us and 10 us ramps, and the model's plant takes the ring settled with the bypass at the logic's count, so no bench showed it.

The ring_startup bench (signoff sim at commit 4cc5042, schematic) ramps the supply in 1 us, 100 us and 1 ms, releases reset as it reaches its value, and compares the ring's current over the band search's first count with its settled value. On the old cell the worst error after the 100 us and 1 ms ramps was 51.0 % at tt, 47.8 % at ss_hot and 53.5 % at ff_cold, all from the 100 us ramp, and 4.4, 7.8 and 1.3 % after the 1 ms ramp.

The fix brings ring_bypass through pin d_ring_bypass of rawtide_top and its sky130_fd_sc_hd__buf_2 to a new bypass input of the vco cell, so that the filter is shorted from reset to the logic's release whatever the ramp. Three attempts:

- The timer removed, the logic's input alone on the bypass. The first count after the 100 us and 1 ms ramps was within 0.007 % at the three corners, but after a 1 us ramp at ss_hot the ring's reference was still starting at the release, and the filter held that: the ring was 3.0 % low 20 us after the release, where the timer alone had left 0.006 %.
- The timer kept, joined to the logic's input by a NOR that drove the one transmission gate. The ring_startup figures were met (0.0093 % at worst at the corners), but the divider bench at ff_cold, which holds vtune at vdd, found no operating point: gmin and source stepping failed, and its transient operating-point search was stopped after 20 CPU-minutes in the CI run of commit 548fdc4. The failure note on the divider's operating point met the same with a weak pull-up on the timer's inverter, but with the NOR's two pull-ups at 8 um each the search still failed, and why the NOR loses it was not found.
- Kept: the timer and its gate exactly as they were, and a second transmission gate beside it, driven by the logic's input through its own inverter. The divider bench finds its operating point at ff_cold again, and the ring's first count after the 100 us and 1 ms ramps is within 0.0084 % at the corners and 0.040 % at ss, -40 C, 1.71 V.

After a 1 us ramp the first count still misses at ss (18.0 % at ss_hot), because pg settles only as that count starts and pg_filtered follows it through the bypasses. Wider halves for the logic's gate, 2 and 4 um, gave 9.9 and 4.3 % there and left more charge on the gate at the release (0.082 % after the 1 ms ramp at ss, -40 C, 1.71 V with 4 um), so they stay at 1 um, and the row takes the 100 us and 1 ms ramps.
