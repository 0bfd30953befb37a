# Logic: one update from a preset at G_MIN moved coarse

With the fast phase moved out of calibration start, the first LMS updates of a calibration come right after ACQUIRE, while the loop is still settling. At ff_cold the tables preset coarse 3 and G 64.0 (G_MIN) at 18.125 + 2^-20, and the first enabled update went down, which was a clamp, so coarse moved to 2 at once. The period needs 127.6 codes there, above the drift window, so gear B's end moved coarse back to 3, where the preset clamped again, and the three moves were spent with coarse at 2 and G at G_MAX. Lock came at 47.4 us (scratch run of the control reference around the ff_cold parameters of `signoff sim signoff/rawtide.toml model --corner ff_cold` at 4a089ac, 2026-12-21).

A clamp now moves coarse only when G has also sat at a clamp after each of the three enabled updates before it, the fourth clamp in a row. A G that a noisy start pushes against the clamp once comes off it on the next update that goes the other way. The same run then locks at 35.5 us with coarse 3 and G 99.2 against 99.5 for one period. The clamp count is the one that cal_error already kept, so the rule adds a compare and no register. A reference whose period no setting spans still walks coarse to the longest setting, four updates later at each move (calibration_error, and the directed test of the coarse walk).
