# Loop: the transistor ring crept faster through the whole run

The first whole-transistor settling run (`make whole-loop CP_NETLIST=build/netlist/cp.spice`, tt, schematic, 2026-12-21, at 56fae55) started with the ring 10 ppm from 912.5 MHz, as its lead-in probes had set it. Its lock window then gave 29.3 ppm, a static error of 36.2 ps and 11.2 ps of drift, with the window's mean falling from -30.6 to -41.8 ps, and vtune fell from 804.41 to 799.56 mV over the run. The loop was following a ring that kept getting faster at a fixed vtune, and never reached its own static error.

The ring fixture of the osc bench alone, at band 9 with vctrl held at 804.41 mV and run for 1.2 us from its operating point, showed the same creep: 912.53 MHz at 20 ns, 912.72 MHz at 1.12 us, with the rate falling all the way (60 ppm in the first 100 ns, under 10 ppm a 100 ns at the end). The means of vtune, pg, pg_filtered and vring held within 0.02 mV. A second run of the fixture for 600 ns with every node saved points to the band capacitors of the ring's second stage. At band 9, en1 to en9 are low, so those nine plates (xvco.xstage2.plate1 to plate9) hang on their MIMs with only the off switch's drain junction to vss. Between 20 and 100 ns plate1 swung from -484 to 672 mV, and between 500 and 600 ns from -380 to 728 mV, while the same plate in the first stage swung from -19 to 1086 mV, with its ring node, in both windows. The operating point leaves the second stage's plates some 0.45 V below the level the other stages' plates run at, and the junction, forward-biased on every low swing, lifts them slowly. Every other node's mean moved by under 45 mV, so we take these plates as the likely slow state, although a start that removes the creep has not been found yet. A third run with all 27 off plates started at 0.5 V by .ic made the ring 1100 ppm faster and left the creep as it was (913.54 MHz at 20 ns, 913.73 MHz at 1.12 us), so 0.5 V is not their running level. The lead-in probes measure the ring 2 to 20 ns after the reference's first edge, early in the creep, and the stand-in ring has no creep at all.

There is no fix in the target yet. The ways we see:

- Start the off plates of every stage at their running level, by .ic or .nodeset, as the loop deck does for vctrl and the trim. That level must first be measured in a long run of the fixture, since 0.5 V was wrong.
- Give the off plates a defined level in the ring itself (not tried). The same mechanism acts after power-up on silicon, where the plates start wherever the supply ramp leaves them, so this belongs to the ring's design.
- Let the ring run before the pump is enabled, for 1 us or more, and probe it at the end of that time (not tried). At 3 CPU s a nanosecond that adds some 50 CPU-minutes to the run, and the plates were still moving at 600 ns.
