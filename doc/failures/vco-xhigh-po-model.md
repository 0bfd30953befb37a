# Ring: res_xhigh_po broke the osc bench at ss_hot and was silent in .noise

The first version of the 1.4 kHz gate filter used res_xhigh_po (2.6 kOhm a square) to keep the resistor short. Its body in the kit's model is a resistor whose value is an expression of its own voltage. The osc bench at ss_hot then printed "2.94365e+234, 2 out of range for ^" on every run as KLU searched for the operating point, and signoff counted each run as failed. In the noise deck the same body gave no noise at all, because ngspice leaves such a resistor out of the noise analysis, so the filter looked quieter than it is (0.01 ps where about 2 ps was expected from 4kT/R).

The filter now uses res_high_po_0p35, whose body is a plain model resistor. It is longer (eight segments of 500 um for 4 MOhm), and it can sit under the filter's MIM capacitors. Check the noise deck's device list for a resistor's rbody entry before trusting its share.
