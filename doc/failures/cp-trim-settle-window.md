# Pump bench: the settle test read the trim's dither as travel

On the extraction the ten-sample mismatch run lost one sample or another to "trim not settled". In one sample the trim had 64 mV to travel from mid-scale to its balance at 0.4 V, which took 73 cycles of the 80 that the bench gave it before the first trimmed hold, and the test wants the last 20 samples settled. In two others the trim had arrived but dithered as a sawtooth, four rises of 0.85 mV and one fall of 3.4 mV, because the integrator's source and sink currents differ. Such a dither spans more than the three median steps that the test allowed, so whichever sample ended on a peak counted as unsettled.

The first trimmed point now has 120 cycles. The settle band covers the final dither's own span plus one step, and a tail whose two halves differ by more than two steps still counts as travelling, since a slewing trim moves about a step every cycle. With both, every sample of the run settles and the worst gives 1.87 % (pump bench, tt, ten samples, extracted, 2026-12-21).
