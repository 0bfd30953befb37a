# Detector: the reset pulse's spread leaves no room for 9.6 ps at both ends

The reset pulse was 310.3 ps at tt, 387.3 ps at ss_hot and 254.8 ps at ff_cold (`signoff sim signoff/rawtide.toml pfd --corner CORNER`, schematic, at 4a089ac), 4.8 ps above its 250 ps at ff_cold. Both ends 9.6 ps inside the row need a spread of 390.4 / 259.6 = 1.504 or less from ss_hot to ff_cold, and the detector spreads by 1.52. Centring alone gives about 8 ps at each end.

Node crossings at the three corners (an exploratory copy of the pfd bench's aligned-edge run, schematic, at 4a089ac) show where the spread comes from. The pulse is the reset chain from reset_early_b to up_n's rise (373, 455 and 311 ps at tt, ss_hot and ff_cold, a spread of 1.46), less some 60 ps of output-stage rise and fall difference and the set copies' lead. The resistor's share of the chain spreads by 1.33, the gate capacitor by 0.98 (0.35 um res_high_po and a 1 x 0.75 um nfet gate, AC runs at the corners), and the logic stages by 1.4 to 2.0.

We tried, each against the base at equal pulse length where it could be reached:
1. the restoring inverter's and reset driver's sizes: MPD4 and MND4 at 8 and 4 um give 1.509 (at 346 ps at tt, too long) and 1.520 once the resistor is shortened to bring the pulse back to 323 ps; twice their size gives 1.488, but only at 387 ps at tt, and no shorter resistor or smaller MCD brings it back below 366 ps;
2. the delay capacitor: MCD twice as wide with a 3 um resistor gives 1.520 at 319 ps, and MCD 1.5 um long the same;
3. an n-diffusion resistor (res_generic_nd 0.42 x 20 um), which spreads by 1.21 alone, in place of RD: 1.548, because its junction capacitance comes with it;
4. a chain of two fewer inverters, the delay node charged upward and read by an nfet: 1.70 to 1.81 at 174 to 309 ps.

None beats 1.517 at a pulse that can be centred, so the change kept is the resistor alone, 5.55 um in place of 5.2 um, which centres the pulse (Closed loop notes, Detector). The spread of the logic stages is the corners' own (slow, hot and 1.71 V against fast, cold and 1.89 V), and the next step would be a reset chain with fewer stages in series with the resistor.
