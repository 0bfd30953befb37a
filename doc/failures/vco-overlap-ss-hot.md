# Ring: band overlap is lost at ss_hot

At ss_hot the osc bench measures overlap_min_pct = -36 %, against the specification's 10 %. The tt and ff_cold runs have 26 % and 53 %. Coverage holds at both corners (f_high_ghz = 1.17 at ss_hot, f_low_ghz = 0.73 at ff_cold). These corner runs were made with a fixed share 2 % larger and R1 5 % shorter than the final cell, which moves every frequency by about 2 % and the gain by under 1 %.

Two things shrink the overlap. The gain follows the product of mobility and sheet resistance, because the control current goes as 1/R1 and the fixed share comes from the beta multiplier. This is how the loop keeps its bandwidth across corners (the pump's current and R1 move the other way), but it takes the gain from 8.7 %/V at tt to 5.9 %/V at ss_hot and 11.8 %/V at ff_cold, so a band spans only 5.2 to 5.9 % at ss_hot. At the same time the band steps grow to between 6.2 % (band 0) and 7.2 % (band 15), because the MIM capacitors sit at their high corner while the transistor capacitance of the ring does not. Steps larger than a band's span leave gaps.

The cell was redesigned for this and for drift (the Ring oscillator notes). Its gain is now referred to one resistor type and does not follow the corner (14.6 to 15.7 %/V), and its bands are 5.2 % apart, so the least overlap is 60 % at ss_hot, 63 % at tt and 65 % at ff_cold (osc bench, schematic, 2026-12-21).
