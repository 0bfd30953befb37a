# Logic bench: the plant and the tables described two circuits

The logic's coarse and gain tables were generated from the osc and dtc benches after the DTC was redesigned (steps of 8.4, 10.8, 13.8 and 17.8 ps at coarse 0 to 3), while the logic bench's plant still ran on numbers typed in by hand from the first DTC and ring (coarse 2 spanning 1468 ps, a ring rebuilt from the README's tuning range). The tables chose coarse 1 at 912.5 MHz, where the plant's DTC needed G near 120 and the tables preset 101. Five checks missed (near_integer_word, near_integer_18, dtc_drift, calibration_error and gain_preset_far), and several cases also expected figures worked out by hand for the first circuit: coarse 2 after a far preset, coarse 3 in calibration_error, a 25 MHz reference whose period the first DTC could not span but the new one can (2192 ps against 2267 ps at coarse 3), and bands 8 and 9 around 940 MHz.

`make characterise` now writes the tables and the plant's parameters (tests/cases/tt_parameters.json) in one command, from the model, osc, dtc and bbpd benches run at tt on the same commit, and refuses runs whose bands or DTC steps differ by more than 1 %. Each case takes its expected figures from the parameters and tables it runs with, so the bench keeps its meaning when the ring or the DTC changes.
