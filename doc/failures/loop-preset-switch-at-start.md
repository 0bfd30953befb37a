# Loop: the filter's preset switch closed during the logic's reset

With rawtide_ctrl in the deck, the settling run's vctrl rose from its 804.5 mV preset to 806.1 mV in the first 10 ns, with the pump still off, and the lock window then drifted by 7.4 ps with a frequency error of 18.8 ppm at tt. The logic's hold output is unknown until the reset pulse at 1 ns and then 1, its reset value, until the wrapper loads the tracking state at 3 ns. For those 3.4 ns, with the d_cosim delay and the kit buffer, the filter's preset switch pulled vctrl towards vpreset (0.85 V), and the loop spent its first cycles correcting it.

The bench's wrapper now forces hold and pump_enable low from time zero, and band, coarse, G and bbtrim to their presets, so that nothing that reaches the analog side follows the logic's own reset. The next run started at -0.6 ps against a wanted -0.4 ps.
