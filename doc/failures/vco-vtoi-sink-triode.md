# Ring: the gain doubled at the low end of vtune

With the flipped follower of the first cut (lvt nfet, W = 80 um) vi_source sat only 16 mV above ground at vtune = 0.4 V and 72 mV at 0.5 V. The 3.7 uA sink on that node was in triode there, so its current grew with vi_source and added to the control current. The middle band's gain rose to 21 %/V between 0.4 and 0.5 V and 14 %/V between 0.5 and 0.675 V against 10.5 %/V above, a flatness of 32 %.

The follower is now 320 um wide and deep in weak inversion, which lifts vi_source to 0.05 V at vtune = 0.4 V, 0.09 V at 0.45 V and 0.13 V at 0.5 V (tt, operating point). The sink is 2.5 uA in a 4 um by 4 um device, which saturates near 0.1 V. Over 0.5 to 1.2 V the gain is now flat within 3.5 to 4.1 % at the three corners (osc bench, gain_flatness_pct, schematic, 2026-12-21); below about 0.45 V it still compresses.
