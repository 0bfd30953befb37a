# Refspur: vtune's drift over the window followed the trim's dither

The first lock test held vtune's drift across the window (the last cycle's mean less the first's) to what a steady error of 1 ps would add through the drawn filter, 4.7 uV at ff_cold. In a window of three cycles the net charge was -0.15 ps and vtune drifted by -19.5 uV, so the bench stopped with the loop in lock. The trim dithers by a step or two each cycle, single cycles' charges scatter by about 0.1 fC, and each one moves vctrl by Q/C2 (28 uV for 0.05 fC) before R1 takes it into C1, so vtune's cycle means follow the dither over a short window.

Lock is now judged by the window's mean net charge, held within 1 ps at the measured pump slope. vtune's drift is printed and held to the drift of a steady 10 ps error, which catches a loop well out of lock and not the dither. The window is four cycles, which at ff_cold gave +2.6 uV of drift against 62 uV.
