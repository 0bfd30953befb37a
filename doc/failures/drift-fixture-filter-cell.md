# Drift bench: the filter cell was missing from its cells

The ring fixture places the filter's R3 and C3 (cell lpf) between vctrl and vtune, as the core does. The drift bench's cell list in signoff/rawtide.toml did not name lpf, so its first run on the fixture stopped with "unknown subckt" in the first ring deck. lpf is now in the list.
