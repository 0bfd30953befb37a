# Ring: the gate filter's bypass cost the divider bench its operating point at ff_cold

With the 4 MOhm gate filter and its power-up bypass (MPBYPASS, 2 um by 0.5 um), the divider bench at ff_cold, which holds vtune at vdd, failed dynamic gmin, true gmin and source stepping and then sat in ngspice's transient operating-point search for seven minutes with a 110 us time constant to settle. Operating-point runs of the same deck found the point without the bypass, with a 0.42 um by 1 um bypass, and with the bypass's gate on start instead of start_n (an nfet), but not with 2 um by 1 um or with the pfet's drain and source swapped.

ngspice's gmin stepping starts with a large conductance on every node. That pulled start_n, the bypass's gate, towards ground through the inverter's weak 1 um by 1 um pull-up, so the bypass conducted in the early steps and joined pg to the filter node. The inverter's pull-up is now 4 um by 0.15 um, which holds start_n high against gmin, and the bench found its operating point by dynamic gmin stepping with the 2 um by 0.5 um bypass (119 CPU seconds for the whole bench, no count errors). A 0.42 um bypass would have avoided it too, but it left the ring 2.2 % off its frequency 40 us after a 1 us ramp at tt.

The search stays sensitive. With the bypass made a transmission gate of two 1 um devices (the note on the bypass at ss, -40 C and 1.71 V) the same bench failed dynamic and true gmin stepping and found its point by source stepping (114 CPU seconds, no count errors). The deck holds vtune at vdd, far outside the V-to-I's range. We have not tried a .nodeset or a vtune inside the range in that deck, which is not the ring's own.
