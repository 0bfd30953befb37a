# Loop filter: the third pole loads the second

The filter carries the first-cut values: R1 = 14.0 kOhm, C1 = 61.9 pF, C2 = 2.07 pF (C1/30), R3 = 10.0 kOhm and C3 = 1.0 pF, with about 0.33 pF of ring input on vtune. The margin estimate of 61 degrees treats the second pole (5.9 MHz from R1, C1 and C2) and the R3 C3 pole (12 MHz) as independent. They are not. Below 12 MHz, C3 and the ring's input sit in parallel with C2 through R3, so the poles of the transimpedance from the pump to vtune move to 3.1 and 21.9 MHz (lpf bench, tt, schematic). The vctrl-to-vtune pole alone is still at 11.8 MHz.

We took the measured transimpedance at tt, set the loop gain so that R1 alone would cross at 1 MHz, and added the detector's 4 degrees of sampling delay. The loop then crosses at 0.94 MHz with 55.7 degrees of margin, before any corner spread, against the specification's 55.

No fix is in the cell yet, because C2 = C1/30 is the ratio the loop was designed around. The cheapest fix is a smaller C3 with a larger R3. For example 0.17 pF of MIM, R3 = 41 kOhm and C2 = 1.45 pF gain about 3.5 degrees on an ideal model of the same loop, with the same attenuation at 50 MHz, but the pole then moves with the ring's input capacitance, so it needs the ring's netlist first. The other fix is to give up some attenuation at the reference frequency. The model bench decides between them at the three corners.

The model bench has since set the values at the three corners (see Loop filter: bandwidth under the row at ss_hot). It took the smaller C3 (0.5 pF) with a larger R3 (25.4 kOhm) and C2 = C1/45, at the same attenuation at 50 MHz, and the margin is 59.5 to 61.5 degrees from the measured transimpedance with the ring on vtune.
