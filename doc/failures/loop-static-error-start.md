# Loop: the lock window drifted from the model's static error

The settling run starts at the lock point that the model gives, with the detector error placed at the model's static error (-0.4 ps at tt). With the preset switch fixed, the error still rose over the first 16 cycles to about +9.5 ps and then stayed there, so a lock window that started at once gave 4.1 ps of drift and 11.2 ppm. The model leaves out the detector's and pump's own static error, and the typed leakage in the loop bench's parameters does not carry it either.

The settling run now has a lead of 16 cycles before its lock window. The next run gave 0.85 ppm, a static error of 9.95 ps and a drift below 0.001 ps at tt, for about 75 CPU seconds more. A model whose parameters carry the detector's static error (the model bench's pump and detector runs) should let the lead shrink.
