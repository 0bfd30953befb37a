# Bias: the pump's reference rang for microseconds after a fast ramp

The first cut of the bias cell's bandgap-type reference copied the ring's reference as it stands: a 20 uA tail on the error amplifier, 2 um by 2 um loads and 1 pF on its output. In the bias cell, pg carries the vpreset copy (112 um of pfet gate) besides the pump's copy, and the amplifier's output is its only slow node. An AC run with the loop broken at MNDRIVE's gate gave a crossover of 12 to 16 MHz with 7 degrees of margin at tt and ff_cold, and the start-up deck of the bias bench's circuit at ff_cold (1 us ramp, schematic, exploratory, at 4a089ac) showed the pump's current ringing between 10.5 and 13.3 uA at about 500 kHz, still 1 % off after 20 us.

The tail now takes 5 uA from the beta multiplier (4 um by 2 um), which lowers the input pair's gm, and the output carries two 30 um MIM squares (3.6 pF). The broken loop then crosses at 1.5 to 2.8 MHz with 66 to 75 degrees of margin over the three corners at both temperature ends, and the bias bench settles within 0.6 us after the 1 us ramp at every corner and crossing it ran (Closed loop notes, Bias cell). The loads became 2 um wide and 4 um long, which halves their mismatch, and MNDRIVE 4 um wide and 2 um long, so that at 10 uA it sits at the loads' current density and the amplifier's two drains stay alike.
