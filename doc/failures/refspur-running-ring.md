# Refspur: the running ring made the lock run too slow for its budget

The first lock decks let the ring run at the lock voltage. Loaded by its output buffer and divider cell, at tt it took 91 CPU seconds for four reference cycles at reltol 1e-4, and 129 s at the default reltol with chgtol 1e-17, against a budget of 150 s a corner for the whole bench, osc runs included. Without its output loads, at reltol 1e-4, it still took 42 s for the same four cycles.

The ring now stands still through 1 Ohm on ring1, as in the ring's start-up deck, with its output buffer and divider cell still in place, and the run takes a 100 ps step. At tt (four cycles from the same start, schematic) the harmonics of vtune moved by 0.33 uV at most against the running ring, with the fundamental at 4.02 uV held and 4.35 uV running, for 39 CPU seconds against 129. With a 100 ps step the lock run took 35 to 45 CPU seconds for six cycles at the three corners.
