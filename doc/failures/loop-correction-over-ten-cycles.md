# Loop: the correction's sign was read over all ten cycles

With the filter retuned for the redesigned ring, the transistor run at tt gave correction_sign_errors = 1 (`signoff sim signoff/rawtide.toml loop --corner tt`, schematic, 2026-12-21, at 23e92b0 before this fix). The detector error went from -163 ps at the first pumped pair to +262 ps at the tenth, and vctrl ended 3.9 mV above its start. The first pair's charge had pulled vctrl down by 2.2 mV, as it must for a divider edge that is early. The loop is now faster (about 1 MHz), so within ten cycles it answers the 200 ps step, overshoots, and follows the ring's 917 ppm offset from its curve, and the net change of vctrl over the run says nothing about the first correction.

The bench now reads vctrl from the first pumped pair to 1 ns before the second, which holds only that pair's charge, whatever the filter's split between C1 and C2. On the same waveforms it gives -2.2 mV and no sign error.
