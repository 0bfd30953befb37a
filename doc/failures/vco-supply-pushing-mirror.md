# Ring: supply pushing through the current mirror

The first current-fed ring used regular-Vt inverters, whose supply node (vring) sat at 1.27 V at tt and 1.37 V at ss and -40 C. The pfet copies that feed vring then had 0.35 to 0.45 V across them at 1.71 V, at the edge of saturation, while the reference branch they copy sat at 1.0 V. A supply step moved both by the same voltage but the copies' current moved far more, and band 8 at 0.85 V was pushed by 2.8 to 3.1 %/V at the three corners (4.3 %/V at ff_cold in a later version), in exploratory decks of the ring with its loads.

Two cascodes were tried. One referred to vdd left the copies' cascode at the knee too, and the pushing of the ring current ranged from -3.6 to +12 %/V over cascode biases 0.1 V apart and over the corners (DC sweeps with vring held). One referred to vring matched the two drains but gave the ring a second operating point (see the note on that). The fix was to lower vring instead: the ring's nfets are now low-Vt, which brings vring to about 1.1 V at tt and 1.24 V at ss and -40 C, so the copies keep about 0.45 V at 1.71 V and stay saturated at L = 2 um. The pushing is now 0.03 to 1.25 %/V over the three corners (osc bench, schematic, 2026-12-21).
