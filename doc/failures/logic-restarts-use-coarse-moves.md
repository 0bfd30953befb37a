# Logic: schedule restarts used up the coarse moves

calibration_error sets the reference so that one output period at 18.25 is 1.2 times the DTC's longest range. No coarse setting spans it, so calibration should walk coarse to 3, the longest, and then report cal_error. With the earlier rules it ended at coarse 2. From the table's coarse 1 and G 101.0, the first schedule ended with gear B all upward and restarted, a clamp at G_MAX then moved coarse to 2 with G 78.0, and a second one-way gear B restarted again. Each restart counted as one of the three coarse moves, so none was left for the step to coarse 3. cal_error was still set once tracking had held G at G_MAX for 1024 updates, but the DTC stayed a setting short of its longest range.

Restarts now have their own count, three a calibration, and only clamps and the drift window spend coarse moves. G climbs from 101.0 straight to the clamp, moves to coarse 2 and then to 3, and the bench reads coarse 3 with G at G_MAX and cal_error set. The directed test of the coarse walk ends at coarse 2 on the earlier RTL and at 3 on the new one.
