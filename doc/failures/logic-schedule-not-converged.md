# Logic: calibration done with G a quarter off

The step schedule (64 updates of a quarter code, then 128 of a sixteenth) can move G by 24 codes at most. With a preset 29 codes under one period at 18.25 (gain_preset 66 against the DTC's 94.8), calibration ended with cal_done set and G at 92.7, so the spur from the gain error would have stayed while STATUS reported the calibration good. The logic bench's gain_preset_far case showed it with the earlier rule.

Gear B must now show convergence. If every one of its enabled updates moved G the same way, the schedule restarts from gear A with G as it stands, and the restart counts as one of the three coarse moves. cal_done needs updates in both directions in gear B and G off its clamps. In gain_preset_far the restart brings G to 95.4 against 94.8, and lock comes 3.8 us later than from the table's preset.

This rule was replaced when a gear B with a single lowered update was seen to pass (failure note "Logic: one lowered update in gear B passed for convergence"). Restarts now also have their own count.
