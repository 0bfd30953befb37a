# Model: the ring's bias current sets the jitter

The first model bench runs (`signoff sim signoff/rawtide.toml model`, tt, ss_hot and ff_cold, 2026-12-21, model from schematic decks) gave 119 to 131 ps rms from 10 kHz to 25 MHz, against the specification's 15 ps. The ring's own stages give only 10 to 12.5 ps of it. The rest is frequency noise from the ring's bias lines.

The ring's stage current is mostly a fixed share, mirrored from the bias cell's ibias_vco by XMPBIAS and XMPFIX and summed in the diode XMNSUM, with a small control share from the V-to-I (about 7 uA/V at tt, from the ring's gain over its sensitivity to current at vbn). The frequency follows the stage current one for one, so the relative noise of that current becomes relative frequency noise. A current of 1 uA injected into vbn moves the ring by 1.2 % at tt. The noise current into vbn from the beta multiplier (XMn_ref first) is about 3.6e-11 A/rtHz at 1 MHz, so that path alone gives -70 to -73 dBc/Hz at 1 MHz on the free-running ring, while its stages give about -92 dBc/Hz. The loop passes all of it above its 1 MHz bandwidth.

More current in the ring would not fix this. The fix belongs to the ring and its bias: low-pass the fixed share (an RC on the gate of XMPFIX, and on vbn and vbp) well below the loop bandwidth, and give the mirror and sum devices more area against flicker. As a what-if on the same runs, the model gives 11.5 ps at tt, 13.7 ps at ss_hot and 10.7 ps at ff_cold with every bias-line source low-passed at 10 kHz, and 29 to 36 ps at 100 kHz. The jitter row stays pending until the ring's redesign is measured by the model bench.
