# Loop filter: 33 degrees of margin on the redesigned ring's gain

With the filter chosen for the first-cut ring (R1 16.2 kOhm, C1 61.9 pF, C2 1.38 pF, R3 25.4 kOhm, C3 0.5 pF), the model bench on the redesigned ring gave 1.49 to 1.79 MHz of bandwidth and 33 to 51 degrees of margin (`signoff sim signoff/rawtide.toml model` at tt, ss_hot and ff_cold, 2026-12-21, model from schematic decks, with the V-to-I's lag in the loop gain). Both rows missed at every corner, and worst at ss_hot, where the second pole sits lowest.

The new ring's gain is about 1.75 times the first cut's (139 MHz/V at 912.5 MHz at tt), so the loop gain rose by as much. Its gain as a share of frequency hardly moves with the corner any more, so the spread across corners now comes from the pump current and the filter's R and C alone, 1.30 from ff_cold to ss_hot.

Lowering R1 alone does not recover the margin. With C1 held at 61.9 pF the zero rises toward the crossover, and model/filter_choice.py found at most 52.9 degrees for any values that kept every bandwidth in the window and the attenuation at 50 MHz (343 Ohm). C1 had to grow with the gain, to 59 units (107 pF), with R1 at 8.49 kOhm, C2 at 1.78 pF and R3 at 19.1 kOhm. The bench now gives 0.85 to 1.11 MHz and 57.5 to 61.5 degrees. The larger C1 lengthens the preset to 4.59 us at ss_hot against the 5 us row, because the bias cell's vpreset sags to 0.37 V when the switch closes and the preset waits for it to recover.
