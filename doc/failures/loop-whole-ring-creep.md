# Loop: the transistor ring crept faster through the whole run

The first whole-transistor settling run (`make whole-loop CP_NETLIST=build/netlist/cp.spice`, tt, schematic, 2026-12-21, at 56fae55) started with the ring 10 ppm from 912.5 MHz, as its lead-in probes had set it. Its lock window then gave 29.3 ppm, a static error of 36.2 ps and 11.2 ps of drift, with the window's mean falling from -30.6 to -41.8 ps, and vtune fell from 804.41 to 799.56 mV over the run. The loop was following a ring that kept getting faster at a fixed vtune, and never reached its own static error.

The ring fixture of the osc bench alone, at band 9 with vctrl held at 804.41 mV and run for 1.2 us from its operating point, showed the same creep: 912.53 MHz at 20 ns, 912.72 MHz at 1.12 us, with the rate falling all the way (60 ppm in the first 100 ns, under 10 ppm a 100 ns at the end). The means of vtune, pg, pg_filtered and vring held within 0.02 mV, so the slow state is one we did not save. The lead-in probes measure the ring 2 to 20 ns after the reference's first edge, early in the creep, and the stand-in ring has no creep at all.

There is no fix in the target yet. The ways we see, none of them tried:

- Find the ring's slow node and start it at its running value, by .ic or .nodeset, as the loop deck does for vctrl and the trim. This belongs to the ring's design.
- Let the ring run before the pump is enabled, for 1 us or more, and probe it at the end of that time. At 3 CPU s a nanosecond that adds some 50 CPU-minutes to the run.
