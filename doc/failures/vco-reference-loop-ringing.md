# Ring: the reference loop oscillated once MPFIX's gate moved behind the filter

Before the filter change, the reference's output node pg carried MPFIX's gate and 4 pF through 3.6 kOhm. Behind the 4 MOhm filter, pg carried only the small copies, and the reference loop oscillated after a supply ramp in the start-up deck (`python3 -m benches.ring_noise --startup`, tt, schematic). pg swung between 0.65 and 1.3 V at several MHz with no end in 40 us. The operating point, the .noise run and the osc bench did not show it, because they start from the balanced point.

We first put 8 pF of MIM directly on pg. That settled tt and ss_hot, but ff_cold still rang with 56 mV peak to peak over the last 10 us. The same 8 pF behind 3.6 kOhm rang even harder at ff_cold (330 mV after a 1 us ramp). The loop's compensation capacitor CC on the error amplifier's output was 128 fF, which left that pole too close to the one at pg. CC is now 1 pF (22 um square) with the 8 pF directly on pg, and the start-up deck shows no ripple on pg over the last 10 us at tt, ss_hot and ff_cold after both a 1 us and a 10 us ramp.
