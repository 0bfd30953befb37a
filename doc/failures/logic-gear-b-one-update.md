# Logic: one lowered update in gear B passed for convergence

With the plant on the characterised tt parameters (bbpd offset -16.8 ps from the mismatch run, 15 ps rms of jitter), gain_preset_far presets G at 72, about 30 codes under one period at 18.25 (101.9 at coarse 1), so the first step schedule could not reach it and should have restarted. It did not. In gear A, G rose only from 72 to 80, half of the 16 codes it can move, because the offset loop's fast phase was still walking bbtrim from 64 to 56 and bb_early hardly depended on s. In gear B, 121 updates raised G and 7 lowered it, and the rule took updates in both directions as convergence. Calibration ended with cal_done set and G at 90.2, and 300 cycles after lock the bench read 93.5. The same happened without jitter (124 up, 4 down), and for every preset from 64 to 78 at 15 ps, where G ended 8 to 18 codes short. A converged schedule looked different: from the table's preset of 101, gear B went 61 up and 67 down. These figures come from the control reference with the same plant (model/discrete.py, seed 1), which the bench's edge-by-edge comparison holds equal to the RTL.

The rules changed in the Logic design note, the RTL and the control reference together:

- The LMS makes no update during the offset loop's 64 fast updates.
- Gear A runs at least 64 updates and ends once its last 32 hold at least 12 raises and 12 falls. A gear A that reaches 320 updates restarts the schedule.
- Gear B has converged only when at least 32 of its 128 updates went each way. Otherwise the schedule restarts.
- Restarts are counted apart from the coarse moves, three of each.

The share of 12 in 32 comes from scratch runs of the control reference around the same plant, over presets 64 to 126 and 0 to 15 ps of jitter. With 8 in 32, G ended up to 2.34 codes from one period at lock, with 12 up to 1.56, and 14 gave 1.53 for a longer gear A. A gear B of 192 updates would bring the worst of 30 seeds at 18 + 2^-20 from 1.49 to 1.36 codes for 1.3 us more lock time, so it stays at 128. In gain_preset_far, gear A now climbs for 150 updates to 99.0, gear B goes 75 up and 53 down, and the bench reads G 101.63 against 101.94 with cal_done set and lock at 33.95 us. At the table's preset, lock comes 1.25 us later than before (32.23 us at 18.25), which is the fast phase that the LMS now waits for.
