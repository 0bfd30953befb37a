# Drift bench: the ends of the range were measured in almost every band at tt

With two points a band (0.6 and 1.1 V), the bench added 0.4, 0.5, 1.2 and 1.3 V to every band whose words came within 0.1 V of the least margin. At tt the least margin is about 0.2 V and nearly every band's words reach 0.3 V of an end, so the bench ran the ends almost everywhere and took 295 CPU seconds, over its 4 minutes.

The line between two points is good to a few millivolts, so an end is now added only where a word also lands beyond the band's points. The points moved out to 0.55 and 1.15 V, which holds every word at tt between them, and the bench took 189 CPU seconds at tt.
