# Loop: presets taken while the model's G was still moving

The loop bench takes its codes and voltages from the model's own loop, 300 cycles after the model asserts lock. With the parameters of the ss_hot block runs, the model's calibration moves the DTC down two coarse steps, presets G from the gain table to 127 and ends its 192-update schedule at 112.6, because gear A and gear B together move G by 24 codes at most. G then tracks down at 4 LSBs a cycle and holds near 87 about 1600 cycles after lock. Presets taken at 300 cycles would have started the transistors with G near 105 and a sawtooth of some 200 ps at the detector.

The model now runs on after lock in blocks of 100 cycles until G moves by a quarter code or less over a block, within 4000 cycles, and its phase-step response starts from the same cycle. The model bench's spur sweep measures 600 cycles after lock and sees the same unsettled G (the note Model: calibration ends far from the DTC's gain at ss_hot and ff_cold).
