# Drift bench: the ring runs after the filter's AC runs did not oscillate

The held-lock loop's deck runs the filter's AC analysis with the ring on vtune, with vring held for AC by 1 F behind a current meter, and then the ring runs either side of each lock voltage. The first version stopped at tt with "fewer than 4 rising edges after 3.5 ns" on the first ring run (`signoff sim signoff/rawtide.toml drift --corner tt`, schematic, on this branch before the fix). The 1 F hold, harmless for the AC run, froze vring at its operating point in the transient.

The deck now sets the hold to 1e-18 F once the AC runs are done and before the ring runs. The same deck then gave the ring 989.0 and 1003.2 MHz either side of 1.056 V in band 10 at -40 C and 1.71 V.
