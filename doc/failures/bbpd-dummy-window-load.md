# Bang-bang detector: a lighter dummy gate on div_late gave 5.7 ps of offset

The window gate of the trim latches is a NOR of clk_t and ref_late, and a dummy copy on div_late keeps the two compared paths equally loaded. When the dummy was cut down to an inverter, its pfet sat with its source on vdd, while the NOR's ref_late pfet has the series clk_t pfet above it, which is off while ref_clk is high. div_late then carried more gate charge than ref_late, the offset at code 64 went from 0.02 to 5.7 ps, and two of the six decisions were wrong (bbpd bench, schematic, tt).

The dummy is again a whole NOR with the same series pfet, and the offset is back under 0.3 ps.
