# Loop filter: bandwidth under the row at ss_hot

With the first-cut filter (R1 14.0 kOhm, C1 61.9 pF, C2 2.07 pF, R3 10.0 kOhm, C3 1.0 pF) the model bench gave 0.66 to 0.69 MHz at ss_hot, 0.90 MHz at tt and 1.08 to 1.09 MHz at ff_cold (`signoff sim signoff/rawtide.toml model`, 2026-12-21, model from schematic decks), against the specification's 0.75 to 1.33 MHz. The margin was 58 to 59 degrees everywhere.

The plan counts on Icp R1 Kvco/f cancelling across corners, but the first-cut ring's gain follows the corner instead: Kvco/f is 5.7 %/V at ss_hot, 8.7 %/V at tt and 12.1 %/V at ff_cold. With R1 and C1 moving with the res and cap corners and Icp with the bias, the loop gain spreads by 1.61 from ss_hot to ff_cold, which leaves only 2.5 % of room at each end of the row's window once the bandwidth is centred.

The filter was re-centred from the model's measured gains with model/filter_choice.py, to R1 16.2 kOhm, C2 1.38 pF (C1/45), R3 25.4 kOhm and C3 0.5 pF, with C1 and the attenuation at 50 MHz unchanged. The bandwidth is now 0.77 to 1.27 MHz with 60 to 61.5 degrees of margin. The ring's redesign must not widen the gain spread, or the choice has to be rerun; the plan's fallback is a pump current code.
