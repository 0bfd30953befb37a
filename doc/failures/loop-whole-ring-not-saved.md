# Loop: the whole run's ring probe had no ring node to measure

The first ring probe of the whole-transistor settling run (`python3 -m benches.whole_loop --cp-netlist build/netlist/cp.spice --probes-only`, tt, schematic, 2026-12-21) stopped with "measure ring_first when(WHEN) : no such vector as 'v(xtop.xcore.vco_out)'". The placement lines measure the ring on vco_out, but only the transistor run saved that node, among its ratio saves. The settling run saves the detector's edges, vtune, vctrl, pump_enable and the supply current, which is all that the stand-in ring needs.

The settling run now adds vco_out to its saves whenever it is asked to measure the ring, and the probe saves it too. The loop bench's own settling run measures no ring and saves what it did before. The next probe read the ring at -1470 ppm from 912.5 MHz at the model's vtune.
