# DTC: a disabled leg carried charge from one ramp to the next

With the resistor legs, the enable pfet sat next to vdd and the switch pfet below it. In a disabled leg the node between them floated whenever ref_b was high, kept the level it had reached during the last ramp, and gave that charge back to the ramp through the leg resistor at the next one. At coarse 3 a step from code 0 to 127 made the next edge 32 ps early, and the dtc deck's coarse search read 1993 ps for a range of 2266 ps (schematic, tt).

The switch pfet now sits next to vdd and the enable pfet next to the resistor. A disabled leg then ends at its resistor, which the reset ramp empties every cycle, and the same step changes the next edge by less than 0.1 ps at coarse 1 and 3.
