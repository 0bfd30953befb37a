# Logic: DTC presets loaded after the loop had closed

coarse and G took their table values at the first div_clk edge of calibration, after ACQUIRE had closed the loop and it had acquired with the reset values. At 18.25 with band 8 that meant coarse 2 and 95.0 until calibration, then the table's coarse 1 and 101.0, which moves the DTC's mean delay by 594 ps in one edge. The loop had to settle again while the offset loop's fast phase was walking bbtrim. The fast phase followed the moving detector error (still -60 ps at its 64th update) and ended at bbtrim 46, against a balance near 74 (the zero code 64 plus the locked detector error of -5.0 ps less the bbpd's offset of -16.8 ps, over steps of 1.196 ps). The LMS then started with bb_early offset by some 33 ps, and the slow phase took a few hundred updates to bring bbtrim back. This happened at every calibration whose table values differ from the reset values, and no case missed, because the slow phase and the LMS still got there before lock. Over 30 seeds at 18.25 the fast phase ended 31 steps under its balance on average. These figures come from the control reference around the tt plant (model.discrete.Loop, seeds 1 to 30, 2026-12-21), which the logic bench holds equal to the RTL at every edge.

The presets now load while the loop is still open, and the Logic design note, the RTL and the control reference changed together:

- The sequencer passes through PRESET before every loop closing. After a search and under band override it stays there until the settings bundle, now with a preset flag, has been delivered (6 cycles). A band retry keeps its 128 cycles.
- The div_clk domain loads coarse and G from the tables (or CTRL's overrides) at every edge at which the bundle it holds carries the preset flag, with that bundle's band and word. The calibration word of a near-integer word runs from PRESET on, so the presets take its N.
- Calibration start loads neither, so calibration starts from the values the loop acquired with. Its coarse moves and restarts are unchanged.

With the same plant and seeds the fast phase now ends 0.5 step under its balance on average at 18.25 (3.1 rms, 7.9 at worst). G at lock lies 0.53 code rms from one period at 18.25 (1.37 at most), against 0.57 (1.56) before, and 0.69 (1.11) at 18 + 2^-20, against 0.78 (1.49). The model's lock_time_worst with the committed tt characterisation went from 35.25 to 35.37 us, set by 18 + 2^-20 both times. At 18.25 lock comes at 32.57 us against 32.22 us, because PRESET adds 6 cycles and gear A now runs 11 updates past its minimum before its window balances. With the reset values in place gear A used to end at its 64th update in every seed. The logic bench checks the end of the fast phase in lock_18_25 and offset_and_jitter, and the earlier RTL misses both checks (bbtrim 46 against 74.0, and 68 against 103.2).

One cause of a late fast phase remains. At 16.0 and 20.0 the loop has not finished acquiring from vpreset when calibration starts (a detector error of about -31 and +40 ps after ACQUIRE's 200 cycles), so with seed 1 the fast phase ends 10 and 16 steps from its balance there. Covering that would take ACQUIRE to about 300 cycles.
