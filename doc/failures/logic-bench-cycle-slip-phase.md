# Logic bench: cycle_slip's outcome hung on the modulator's phase

cycle_slip locks at 18.25, runs 100 cycles and drops one reference edge, and expects loss_of_lock. With the presets moved ahead of the loop closing, lock came a few cycles later, the edge was dropped at another point of the accumulator's four-cycle pattern, and both of the case's checks missed (loss_of_lock and the lock pin) while the RTL still equalled the reference at every edge.

In the control reference around the same plant, the outcome depends only on the accumulator value when the edge is dropped, and it was the same with the presets at calibration start (4 seeds, 8 drop points each, 2026-12-21). At 0, 1/4 and 3/4 the detector pairs the next divider edge with the late ref_dtc edge and sees about +1 ns, so the loop slips one reference period, D stays one count off D_lock and loss_of_lock is set 64 cycles later. At 1/2 the next divider edge also arrives before the late ref_dtc edge. The pump keeps pulling down, the divider edge walks back a whole reference period (20 ns) in about 18 cycles, and D returns to D_lock, which the lock rule does not count as a loss. The case had dropped its edge at an accumulator of 0 by chance.

The case now drops its first edge at the first reference edge after its 100 cycles at which the accumulator has wrapped, which is the slip it was written to show. The step followed at 1/2 had to count as a loss as well, because the lock flag stayed high through a 20 ns walk of the output's phase that the converter would see.

The lock detector now sets loss_of_lock when D has differed from D_lock at 8 consecutive edges, in place of 64. After its slip, cycle_slip writes FREQ, relocks and drops a second edge at an accumulator of 1/2. There D is off D_lock for 15 cycles and comes back, and loss_of_lock is set (logic bench, 2026-12-21, failures = 0). In the control reference, followed drops at words from 16.0 to 19.9375 kept D off for 13 to 18 cycles, while a healthy lock never moved D in 20,000 cycles.
