# Logic bench

The logic bench closes rawtide_ctrl around the model's discrete-time plant (model/plant.py) in Icarus through cocotb, and clocks the model's control reference (model/control.py) with the same edges, bb_early and register writes. After every edge of ref_clk or div_clk, and every change of the register port, p, code, coarse, bbtrim, band, pump_enable, hold, lock and reg_rdata of the device must equal the reference's. Any difference is a failed check, logged with its time and signal. The plant is driven by the device's outputs, never by the reference's, so a wrong RTL also shows in each case's own outcome.

reg_addr walks over FREQ, CTRL, STATUS, GAIN and an unused address between writes, so every register is compared, and the cases read their flags, band and G from those reads. Writes are presented at a ref_clk fall and sampled at the next rise.

The plant takes its numbers from the tt parameter set in tests/cases/tt_parameters.py: schematic figures at tt from the CI run of 2026-12-20 on commit c5f4e3b. No osc table is committed, so the ring's 16 curves are rebuilt from the README's tuning range (0.553 GHz for band 0 at 0.4 V, 1.420 GHz for band 15 at 1.3 V), the 5.9 % band step, the 8.66 %/V gain and band 8's lock point of 0.808 V at 912.5 MHz. The bbpd trim is not drawn yet, so its step is the plan's 1 ps, and no bench gives the bbpd's jitter, so the set has none.

## Running it

```
signoff sim signoff/rawtide.toml logic --corner tt   # the row's own run
python3 -m benches.logic --case cycle_slip           # one case, in build/logic/
```

benches/logic.py prints one line a case, every failed check by case and name, `failures` (failed checks over all cases) and `unknown_outputs` from the RTL's own reset test (tb/rawtide_ctrl_reset_tb.sv). A case that crashes counts as one failure. Until rtl/rawtide_ctrl.sv lands, the cases run against a stand-in with rawtide_ctrl's ports (tb/rawtide_ctrl_standin.sv) whose outputs a second copy of the control reference drives, with the test tables in tests/cases/. That checks the bench and the model, not the RTL, so the bench then exits non-zero, as it does when the reset test is missing.

## Cases

| Case | Word | What happens | Checked besides every edge |
|---|---|---|---|
| lock_16_0, lock_18_25, lock_20_0 | 16.0, 18.25, 20.0 | power-up to lock | lock within 40 us, output within 10 ppm, mean detector error under 40 ps, flags, G within 1.5 codes of one period (fractional words) |
| lock_band_overlap | 18.8 (940 MHz) | target in the overlap of bands 8 and 9 | as above, band 8 or 9, vtune within 0.45 to 1.25 V |
| frequency_offset_no_lock | 18.25 | every band capped 1.5 % below the target | lock never asserted, output 1.5 % low |
| cycle_slip | 18.25 | one reference edge dropped in lock | loss_of_lock set, lock low |
| integer_word | 17.0 | | as lock, G left at its preset |
| half_word | 18.5 | | as lock |
| near_integer_word | 17 + (2^20 - 100)/2^20 | | as lock |
| near_integer_18, near_integer_19_99 | 18 + 2^-20, 19.99 | calibration at the word plus or minus 1/8 | output at the requested word when lock is asserted, and after |
| offset_and_jitter | 18.25 | 150 nA drawn from vctrl (a 30 ps lock offset), 10 ps rms at the bbpd | offset 25 to 35 ps, G converged, bbtrim 88 to 100 |
| dtc_drift | 18 + (2^14 - 1)/2^20, lms_step 3 | DTC gain ramps up 5 % over 2000 cycles after lock | G within 1 code of its lock value over 1.05, lock held |
| frequency_sweep | 16.0, 20.0, 16.0 | FREQ writes after each lock | lock dropped by each write, each relock as lock_16_0 |
| frequency_steps | 900, 901, 902, 903 MHz | FREQ writes after each lock | as frequency_sweep |
| calibration_error | 18.25 | DTC at half its range | cal_error set, G at G_MAX |
| reset_mid_run | 19.0 (950 MHz) | reset pulse during calibration | reset values, FREQ back at 18.25, relock within 40 us |
| reference_stop | 18.25 | reference stopped for 1 us in lock | lock pin low within 12 divider periods, loss_of_lock once it runs again |

At tt no reference that the ring can follow has a period beyond the DTC's four coarse settings, so calibration_error shortens the DTC instead of moving the reference.

## Results

From `signoff sim signoff/rawtide.toml logic --corner tt` on 2026-12-21, model only (the control reference as the device, since the RTL had not landed): every case met, `failures = 0`, and the command exited 1 because rtl/rawtide_ctrl.sv and the reset test are missing. The 18 cases simulate 55,067 reference cycles in 36 CPU seconds, against the bench's budget of 5 CPU-minutes.

Some of the model's figures from the same run:

| Case | Figure |
|---|---|
| lock_18_25 | lock at 31.0 us, G 94.0 against 94.8 codes a period, mean detector error -0.76 ps |
| near_integer_18 | lock at 34.0 us, output 1.2 ppm from the word when lock is asserted |
| offset_and_jitter | detector error 29.2 ps, bbtrim 94 |
| dtc_drift | G 90.97 against 90.62 expected |
| calibration_error | cal_error and cal_done both set, G 127.996 |

## Where the design note leaves a choice

The reference takes the most literal reading of the Logic note in these points, and the RTL must take the same ones for the bench to pass:

- Each domain leaves reset through two flops, so its logic runs from the third edge after rst_n rises. band resets to 0.
- FREQ holds the saturated word, and its bits 31:25 read 0. CTRL holds bits 27:0.
- A FREQ write acts at its own edge (lock, loss_of_lock, search_fail and the retries cleared, SEARCH entered). In OFF and BIAS it only takes the word. A CTRL write changes the register at its edge, and the sequencer sees the new enable one edge later.
- A state of n cycles is left at the n-th edge after the one that entered it. A search window is sampled 4 and 68 edges after the trial band is set (4 and 260 in COMPARE), and the next band is set at the deciding edge. The search goes straight to ACQUIRE when it ends at band 15.
- D adds 1 less the synchronized count's increase at every ref_clk edge, wraps at 10 bits, and is cleared at every entry to ACQUIRE. The drift test, the lock window and the loss test all use D as it was before the edge. The window's reference is D at the entry to LOCKWAIT or at a restart, D_lock is D at the passing edge, and after a loss the state stays LOCKED with lock low until a FREQ write.
- ref_lost is set at the 8th div_clk edge without a toggle and cleared at the next toggle. Its synchronized copy sets loss_of_lock in any state.
- The word bundle goes at a FREQ write and at each entry to SEARCH, ACQUIRE and MOVE. Besides the word, the near-integer flag and the presets, it carries the CTRL fields that the div_clk domain uses (cal_enable, lms_step, bbtrim_override, bbtrim_value) and a flag that it follows a FREQ write, on which the div_clk domain clears cal_done and cal_error. A CTRL write alone sends nothing. The calibration word is sent in PRESET, ACQUIRE and CAL, and the presets use its N.
- Calibration starts at the rising edge of the synchronized level of state CAL, where the presets load, and the loops update from the next edge. The end of the schedule is a level that clears while that synchronized level is low.
- Both loops update while calibrating or in LOCKWAIT and LOCKED, and hold in MOVE and FAIL. The counts of updates since each value of s are compared with 255 before they are updated.
- At F = 0 the schedule counts every update and leaves G alone. With cal_enable low the presets load, the schedule reports done at once, nothing updates and cal_done stays low.
- A clamp is an update whose result lies outside G_MIN to G_MAX. It moves the coarse range even under coarse_override, and G is then preset from the gain table even when gain_preset is set. A restart keeps the counts of s and the bbtrim loop's phase. cal_error counts consecutive enabled updates that leave G at either clamp.
- bbtrim_override holds bbtrim at bbtrim_value at every div_clk edge. The snapshot is loaded from the registers as they were before the edge whenever the synchronized ack equals req.

## What the cases showed about the design

- The step schedule can move G by 24 codes at most (64 updates of a quarter code, then 128 of a sixteenth), so a preset more than a quarter off ends calibration inside the drift window with cal_done set. In calibration_error, cal_done and cal_error end up set together, and only tracking reaches the clamp.
- A near-integer word is calibrated at its ratio plus or minus 1/8, so G is off by up to 1/(8 N) of a period at the requested word (1.4 codes at 17 + (2^20 - 100)/2^20). Wrap tracking removes it at 2^lms_step LSBs a wrap, and that word wraps once in 10,486 cycles. Scaling G by the ratio of the two words when the requested word is sent would remove most of it.
- At 18.25, sign-LMS settles into a four-cycle pattern with G 0.8 code under one period. Tracking steps of 4 LSBs move no rounded code there, so the signs can balance away from the optimum. The spur it leaves is far below the limit (about -76 dBc at 18.25 in the model).
