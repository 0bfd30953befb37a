# Model bench: the ring's gain moved with the time step

A ring run at 50 steps a period gives a frequency a few tenths of a percent off, and the error depends on the step. The first model bench took each band's 0.85 V point from the sweep of all bands, sized for a slow ring, and its other points from runs at the target period. The curve then carried a 0.2 % kink at 0.85 V, and the quadratic through the three points nearest the lock voltage gave 72 MHz/V at tt, N = 18.25, against 80 MHz/V from points of one run, so the bandwidth read 0.82 MHz instead of 0.90 MHz.

Every point of a band's curve now runs at that band's own period at the preset, and the sweep of all bands serves only the search's choice. The lock voltage and gain come from a monotone cubic through the band's points, because the curves bend most at low vtune, where two close points would otherwise set the slope.
