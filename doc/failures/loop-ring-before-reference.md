# Loop: the ring measured before the reference ran read 600 ppm slow

The transistor run measured its ring in the lead-in from 5 ns, over 24 periods that ended before the lead-in's reference edge at 30 ns, and set its vtune and the reference's placement from that. Its first pumped error then came out at -233 ps against a wanted -200 ps, and the error grew to -273 ps over the ten cycles, although the ring had measured 30 ppm from the target. With vtune steady at 858.53 mV, the ring ran at 912.5 MHz from 5 to 25 ns and at 913.05 MHz from 45 ns on, so it speeds up by some 600 ppm within 20 ns of the reference's first edge. The osc bench measures its ring with no reference running, which is part of why the loop's ring sits off that table.

The lead-in now measures the ring over 16 periods from 2 ns after its reference edge, which is the loop's own condition. In a repeat of the transistor run with the same presets, the second start measured -28 ppm, the first pumped error came out at -217.5 ps and the error fell to -204 ps by the tenth cycle.
