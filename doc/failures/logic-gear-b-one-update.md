# Logic: one lowered update in gear B passed for convergence

With the plant on the characterised tt parameters (bbpd offset -16.8 ps from the mismatch run, 15 ps rms of jitter), gain_preset_far presets G at 72, about 30 codes under one period at 18.25 (101.9 at coarse 1), so the first step schedule cannot reach it and should restart. It does not. In gear A, G rose only from 72 to 80, half of the 16 codes it can move, while the offset loop's fast phase was still walking bbtrim from 64 to 56. In gear B, 121 updates raised G and 7 lowered it, and the rule takes updates in both directions as convergence. Calibration ended with cal_done set and G at 90.2, and 300 cycles after lock the bench read 93.5. The same happens without jitter (124 up, 4 down), and for every preset from 64 to 78 at 15 ps, where G ends 8 to 18 codes short. A converged schedule looks different: from the table's preset of 101, gear B went 61 up and 67 down.

These figures come from the control reference with the same plant (model/discrete.py, seed 1), which the bench's edge-by-edge comparison holds equal to the RTL. The case stays in as a listed miss. A fix belongs in the RTL and the control reference together, for example a gear B that counts as converged only when neither direction takes more than about three quarters of its updates, or an LMS that waits for the offset loop's fast phase to end.
