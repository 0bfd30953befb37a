# DTC: its range followed the supply

The first DTC charged its ramp through pfets, whose current rises steeply with the supply. Measured with the dtc deck's coarse search (schematic, 2026-12-21), the range at coarse 2 fell from 1699 ps at 1.71 V to 1376 ps at 1.89 V at tt and -40 C, and from 2609 to 1953 ps at ss and -40 C. A gain G calibrated at one supply end would then move by 23 to 34 % at the other, far more than the room between the drift window (72 to 120) and the clamps (64 and 127.996).

The ramp now charges through res_high_po legs behind wide pfet switches, so its crossing time at a fixed share of vdd hardly depends on the supply (under 1 % across 1.71 to 1.89 V). What is left comes from the sharpener, whose threshold is not a fixed share of vdd: the range still falls by 5 to 7 % across the supply range at tt, ss and ff, and by 9.7 % at ss and -40 C. The resistor alone would add 7 % from -40 to 100 C. A high-Vt pfet with a nfet twice its width in the first sharpener stage offsets most of that, and the range moves by 1 to 3 % over temperature at tt, ss and ff.

Moving the legs to resistors also changed the INL bow. It went back under 2.5 ps with a 680 fF fixed load in place of 300 fF and ground switches 1 um long in place of 0.5 um.
