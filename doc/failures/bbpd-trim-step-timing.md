# Bang-bang detector bench: edge crossings scattered the trim steps

A first bbpd bench stepped the trim code every cycle for 128 cycles and timed each code by the crossings of ref_dtc and the input pair's reference gate. With a 100 ps step limit it read steps from -4.2 to 7.5 ps and nine reversals at tt, and with 10 ps the crossings still scattered by 0.2 ps, while the run took 136 CPU seconds for 40 codes.

The bench now runs each code alone for 4 ns and times the edge by the area between the two waveforms over a fixed window. Neighbouring steps then differ by under 0.02 ps, and the steps at every carry below 64 and at both ends take 16 short runs.
