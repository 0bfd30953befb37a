# Logic: calibration stalled on an unbalanced bbpd

frac_spur missed at ff_cold: -28.9 dBc from 16 + 3/4096 (`signoff sim signoff/rawtide.toml model --corner ff_cold` at 4a089ac, model with the extracted pump, as in the CI run). Rescaling G at the move back from the calibration word brought it only to -31.2 dBc in the control reference around that run's parameters, because G at lock was still 3.3 codes short of one period (108.6 against 111.9 at coarse 3), about 36 ps of sawtooth at the carries.

Tracing the control reference showed why. The tt tables preset G at 68.0 for coarse 3 at N = 16, 43 codes short at ff_cold, and the pump's charge a cycle (-2.07 fC) holds the loop 20 ps off, so the bbpd balances at bbtrim 96, 32 steps from its preset of 64. The offset loop's fast phase ran at calibration start, while the code's sawtooth spread several hundred picoseconds across the bbpd's decision point, and in 64 updates it moved bbtrim only to 73. Gear A then climbed until the sawtooth's span fell to the remaining offset of some 24 ps, where bb_early stopped following s, and its window looked balanced at 105.75. Gear B moved G 2 codes in its 128 updates, which passed the test of 32 each way, and calibration ended 3.3 codes short while bbtrim went on walking to 95 through MOVE and LOCKWAIT.

The schedule now starts with gear A's first pass at 3/4 of a code with the offset loop slow, then runs the fast phase of 64 updates once G is near, then a second pass of gear A at 1/4 of a code, then gear B (the Logic design note, Step schedule). The first pass's minimum is 64 updates, because at ss_hot the loop is still settling from ACQUIRE (133 ps of mean detector error at calibration start) and a pass of 32 ended balanced with G 23 codes high. With the model bench at 73e8912 (`signoff sim signoff/rawtide.toml model --corner CORNER -j 1`, 2026-12-21, extracted pump), 16 + 3/4096 gives -49.4, -46.7 and -53.5 dBc at tt, ss_hot and ff_cold, and frac_spur over the sweep of 23 words is -38.7, -35.9 and -40.1 dBc. The shortest schedule is 288 updates, 32 more than before, and the first pass's large step pays for it at the far presets: lock_time (18 + 2^-20) is 35.47, 37.15 and 35.71 us with MOVE at 120 cycles, against 35.37, 38.73 and 37.55 us before.
