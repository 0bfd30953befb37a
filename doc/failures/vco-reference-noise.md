# Ring: the reference's noise reached the ring through the gate filter

The ring's frequency follows its current, about 0.79 of a relative change in current at every corner, and nine tenths of that current is MPFIX's copy of the reference branch. The 3.6 kOhm and 4 pF on MPFIX's gate put a pole near 11 MHz, which passes all of the reference's noise in the band where the loop does not correct the ring. The ring noise deck (`python3 -m benches.ring_noise`, band 8 at 0.85 V, schematic, estimate behind a first-order 1 MHz high-pass) gave 43.2 ps at tt, 47.5 ps at ss_hot and 37.8 ps at ff_cold. The reference gave 37 to 47 ps of it, mostly flicker of the error amplifier's load pair (MN3 and MN4, 2 um by 2 um) and thermal noise of the branch copy MPB. The 3.6 kOhm resistor itself gave 4.8 to 6.4 ps, because its thermal noise sits on a gate with a gm over I of 5.7 per volt.

The gate filter is now 4 MOhm of res_high_po with 28 pF of MIM to vdd, a pole near 1.4 kHz. In the band that matters the resistor's noise on the gate falls as 1/(f C), and a larger capacitor lowers it further for the same pole. With the filter the reference gives about 1 ps and the resistor about 2 ps. A power-up bypass keeps the 110 us time constant out of power-up (Ring oscillator, Start-up).
