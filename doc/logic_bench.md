# Logic bench

The logic bench closes rawtide_ctrl around the model's discrete-time plant (model/plant.py) in Icarus through cocotb, and clocks the model's control reference (model/control.py) with the same edges, bb_early and register writes. After every edge of ref_clk or div_clk, and every change of the register port, p, code, coarse, bbtrim, band, pump_enable, hold, ring_bypass, lock and reg_rdata of the device must equal the reference's. Any difference is a failed check, logged with its time and signal (the first one of each signal). The plant is driven by the device's outputs, never by the reference's, so a wrong RTL also shows in each case's own outcome.

reg_addr walks over FREQ, CTRL, STATUS, GAIN and an unused address between writes, so every register is compared, and the cases read their flags, band and G from those reads. Writes are presented at a ref_clk fall and sampled at the next rise.

## Plant

The plant and the logic's tables come from one characterisation at tt. `make characterise` (benches/tables.py) runs the model bench, then the osc and dtc benches, then the bbpd bench, all at tt on the same commit. From the model bench's parameters.json it writes tests/cases/tt_parameters.json, which the plant reads, and from the osc and dtc benches it writes rtl/rawtide_tables.svh. The model bench still types in the bbpd's trim step (1.5 ps, the design value), so the command takes the bbpd bench's mean step in its place. Both outputs name the run in their first line, and the command stops if the model's bands at 0.85 V or its DTC steps differ from the osc and dtc benches' by more than 1 %, which would mean that the runs did not see one circuit. Rerun it on a clean tree whenever the ring, the DTC or the bbpd changes, and commit both files together. It took 758 CPU seconds on 2026-12-21 (`/usr/bin/time`), most of it in the model and dtc benches.

The present files come from `make characterise` on 2026-12-21 at commit 2e6a8ae, on the schematic of the redesigned ring with its gate filter and the retuned loop filter. The model bench and the osc and dtc benches agreed within 0.34 % at most, at the DTC step at coarse 2. The command took 677 CPU seconds (`/usr/bin/time`).

| Plant parameter at tt | Value | Bench |
|---|---|---|
| Band 8 at 0.85 V | 874.3 MHz | model |
| DTC step at coarse 0 to 3 | 8.43, 10.75, 13.81, 17.85 ps | model |
| Pump current, up and down mean | 98.4 uA | model |
| Static phase error | -5.2 ps | model |
| bbpd offset, worst of three mismatch seeds | -16.9 ps | model |
| bbtrim step | 1.196 ps | bbpd |
| bbpd jitter, the loop's integrated jitter at N = 18.25 | 4.59 ps rms estimate, 15 ps in the plant | model |

The jitter is the one figure the plant does not take as measured. We run the plant at the specification's jitter limit of 15 ps whatever the estimate, so the logic is judged at the most jitter the design is allowed. On the first-cut ring the estimate was 114.6 ps and the plant was held down to 15 ps. With the ring's gate filter it is 4.59 ps, and a plant at the estimate would judge calibration more gently than the limit asks.

tests/cases/tt_parameters.py also keeps the first-cut set typed in by hand (the first DTC and ring, from the CI run of 2026-12-20), which the model's unit tests pair with the test tables in tests/cases/rawtide_tables.svh. The logic bench does not use it.

## Running it

```
signoff sim signoff/rawtide.toml logic --corner tt   # the rows' own run
python3 -m benches.logic --case cycle_slip           # one case, in build/logic/
python3 -m benches.logic --bbpd-jitter estimate      # the plant at the model's whole jitter estimate
```

benches/logic.py builds rawtide_ctrl with its tables, runs the cases, then compiles and runs the Icarus reset test (tb/rawtide_ctrl_reset_tb.sv, the same test as `make rtl-reset`). It prints one line a case, every failed check by case and name, `failures` (failed checks over all cases) and `unknown_outputs` from the reset test. A case that ends without its record, by a crash for example, counts as one failure. The command itself fails, and prints why, when the RTL, its tables, the plant's characterisation or the reset test are missing or unreadable, when a case it expects did not run, or when the reset test prints no count.

## Cases

| Case | Word | What happens | Checked besides every edge |
|---|---|---|---|
| lock_16_0, lock_18_25, lock_20_0 | 16.0, 18.25, 20.0 | power-up to lock | lock within 40 us, output within 10 ppm, mean detector error under 40 ps, flags, G within 1.5 codes of one period at the calibration ratio (fractional words), and at 18.25 bbtrim near its balance at the end of the fast phase |
| lock_band_overlap | middle of the overlap nearest 900 MHz (888.1 MHz, bands 7 and 8) | target in the overlap of two neighbouring bands | the word inside both bands' reach, then as above, one of the two bands, vtune within 0.45 to 1.25 V |
| frequency_offset_no_lock | 18.25 | every band capped 1.5 % below the target | lock never asserted, search_fail set and the sequencer in FAIL with both retries spent within 3000 cycles (the count is printed), output 1.5 % low, loss_of_lock low |
| cycle_slip | 18.25 | one reference edge dropped in lock after an accumulator wrap, then after a FREQ write and relock one dropped at accumulator 1/2 | after each drop the loss flagged within 11 cycles, loss_of_lock set, the search started again, and a relock within 40 us at the word with loss_of_lock still set; the write clears it |
| integer_word | 17.0 | | as lock, G left at its preset |
| half_word | 18.5 | | as lock |
| near_integer_word | 17 + (2^20 - 100)/2^20 | calibration at the word plus 1/8 | as lock |
| near_integer_18, near_integer_19_99 | 18 + 2^-20, 19.99 | calibration at the word plus or minus 1/8 | output at the requested word within 10 ppm when lock is asserted, and after, G as lock |
| move_rescale | 17 + (2^14 - 1)/2^20 | calibration 1/8 above, then the move and 12 whole-period steps of the code | G after the move equal to the control reference's G (N + F) at calibration over (N + F) requested, the first 8 tracking steps of 16 LSBs and the next 4 of 4, G as lock, lock held |
| ring_bypass | 19.0 written in BIAS, then 18.25 after lock | | the bypass closed through bias start-up, open at the 164th ref_clk edge after the ref_clk domain leaves reset and while the search runs, then as lock, and open through the second write and its relock |
| offset_and_jitter | 18.25 | a current drawn from vctrl holds the detector 30 ps off in lock, 10 ps rms at the bbpd | offset within 5 ps of 30 ps, G converged, bbtrim within 6 ps (in steps) of where the bbpd balances, and near there at the end of the fast phase |
| dtc_drift | 18 + (2^14 - 1)/2^20, lms_step 3 | DTC gain ramps up 5 % over 2000 cycles after lock, then runs a quarter longer than tracking needs | G within 1 code of one period of the drifted DTC at the word, lock held |
| frequency_sweep | 16.0, 20.0, 16.0 | FREQ writes after each lock | lock dropped by each write, each relock as lock_16_0 |
| frequency_steps | 900, 901, 902, 903 MHz | FREQ writes after each lock | as frequency_sweep |
| calibration_error | 18.25 at a reference 1.2 times too slow for the DTC's longest range | a period that no coarse setting of the DTC spans | the period beyond the DTC's longest range, then cal_error set, G at G_MAX, the coarse setting where the rules end, cal_done low |
| reset_mid_run | 19.0 (950 MHz) | reset pulse during calibration | reset values, FREQ back at 18.25, relock within 40 us |
| reference_stop | 18.25 | reference stopped for 1 us in lock | lock pin low within 12 divider periods, loss_of_lock once it runs again |
| late_reference | 18.25 | div_clk runs for 2 us before the reference starts | the watchdog reports the reference lost, then as lock with loss_of_lock low |
| gain_preset_far | 18.25, gain_preset 64 (G_MIN) | G preset as far under one period as it can start, at the table's coarse setting for the expected band | the preset more than 30 codes off, then as lock, the table's coarse setting kept |
| register_traffic | random | 30 seeded FREQ and CTRL writes and reference stops | every edge only |

Every case takes its expected figures from the parameters and tables it runs with. G is compared with one output period over the plant's DTC step at the device's coarse setting, at the requested word. A near-integer word is calibrated 1/8 away, and its G is rescaled to the requested word's period at the move back, so it is judged there too. The bbtrim expected in offset_and_jitter is the zero code plus the measured detector error less the bbpd's offset, in trim steps.

The same balance, from the detector error measured after lock, judges bbtrim at the end of the offset loop's fast phase in lock_18_25 and offset_and_jitter. The fast phase runs between gear A's two passes (the Logic design note, Step schedule), and the bench reads the device's bbtrim at the first reference fall after its 64th update. In the fast phase bbtrim steps at every update, so it dithers about its balance. Near the balance an update x steps off moves it back with a net probability of 2 phi(0) x / sigma, for a bbpd jitter of sigma steps, which gives an rms spread of sqrt(sigma sqrt(2 pi) / 4) steps (2.80 steps at 15 ps and 1.196 ps a step, 2.29 at 10 ps). The check allows one step plus three spreads. Presets loaded after the loop had closed ended the fast phase 28 steps off at 18.25 (the failure note "Logic: DTC presets loaded after the loop had closed"). At 16.0 and 20.0 the loop is still acquiring from vpreset when calibration starts, which is why the check is made at 18.25 only (What the cases showed).

cycle_slip drops each of its edges at the first reference edge, 100 cycles after lock or later, at which the accumulator holds the chosen value. At 18.25 a dropped edge is slipped at accumulator values of 0, 1/4 and 3/4, and followed at 1/2, where the loop would walk the output back a whole period and D would come back to D_lock 13 to 18 cycles later (the failure note "Logic bench: cycle_slip's outcome hung on the modulator's phase"). Both depart from D_lock by one count, so both are a loss at the 8th edge, before the walk could end, and the sequencer opens the loop and searches again from there. The case drops one edge of each kind and follows each loss through the relock. The FREQ write between them clears the sticky flag, and the bench reads D from the control reference, whose outputs equal the device's at every edge. STATUS is read once in every walk of the five addresses, so the case waits six cycles before it reads a flag.

calibration_error sets the reference so that the output period at 18.25 is 1.2 times the DTC's longest range. At present that is 20.15 MHz, a period of 2720 ps against 2267 ps at coarse 3. No band of the tt ring reaches the output frequency, so the case scales every band by the same factor as the reference, and the loop then locks as usual. The expected coarse setting comes from walking the logic's rules with every update raising G, from the tables' preset for the band the search kept. From band 8 at N = 18 that is coarse 1 with G at 101, a clamp at G_MAX that moves to coarse 2 with G at 78, and a second clamp that moves to coarse 3. There G climbs to G_MAX once more, gear A never sees both directions and runs to its cap four times, so calibration ends at coarse 3 with cal_done low. Restarts take no coarse moves, so with these rules the walk always ends at the longest setting. cal_error is set once G has sat at G_MAX for 1024 updates.

gain_preset_far presets G at G_MIN, 37.9 codes under one period at the coarse setting that the tables give for the band the search is expected to keep (the nearest band at vpreset). Gear A's first pass at 3/4 of a code can cross G's whole range at its minimum of 64 updates, so no preset is out of the shortest schedule's reach, and the case now shows the far start and the clamp at G_MIN that it begins at, which the rule of four clamps in a row keeps from moving coarse.

register_traffic writes random words (integer, near-integer and ordinary) and random CTRL values (overrides, cal_enable, lms_step, enable) every 50 to 2500 cycles, and stops the reference now and then. It checks nothing but the comparison, which it carries into states and settings that no other case reaches.

## Results

From `signoff sim signoff/rawtide.toml logic --corner tt -j 1` on 2026-12-21 on the code of commit 73e8912, with the tables and plant of `make characterise` at 2e6a8ae and the plant at 15 ps: rawtide_ctrl in Icarus 13 around the model's plant (model figures from schematic block runs). The run gives `failures = 0` and `unknown_outputs = 0` over the 23 cases, so the logic_bench and logic_reset rows are met. The cases simulate 112,293 reference cycles, and the whole command took 203.4 CPU seconds (`/usr/bin/time`), against 202.0 for the code of 4a089ac run the same way straight before it. Both were run on a machine shared with other work, which inflates the figure: the same bench took 77.6 CPU seconds on the code of b634b1a on a quiet machine. The bench's budget is 5 CPU-minutes.

| Case | Figure |
|---|---|
| lock_18_25 | lock at 33.01 us, G 102.00 against 101.93 codes a period, mean detector error -5.31 ps, bbtrim 72 at the end of the fast phase against 73.7 +- 9.4 |
| lock_band_overlap | 895.8 MHz in the overlap of bands 8 and 9, band 8, vtune 1.016 V |
| frequency_offset_no_lock | search_fail set 1504 cycles (30.1 us) after the case began, the sequencer in FAIL with both retries spent, output 1.500 % low, lock never asserted |
| cycle_slip | each drop flagged at the 8th cycle of D off D_lock, the search started again, relock 36.96 us after the wrap's loss and 36.90 us after the one at 1/2, with loss_of_lock still set |
| near_integer_18 | output 3.5 ppm low when lock is asserted, G 104.47 against 103.34 at the word |
| near_integer_19_99 | output 3.1 ppm high when lock is asserted, G 93.35 against 93.06 at the word |
| move_rescale | G 84.125 at calibration and 84.742 after the move, equal to the reference's rescaling, tracking steps 16 (8 times) then 4, G 84.71 against 84.84 at the word |
| ring_bypass | open at the 164th ref_clk edge after the domain left reset, with the sequencer in SEARCH, lock at 32.99 us at 950 MHz, open through the write of 912.5 MHz and its relock in 31.46 us |
| offset_and_jitter | detector error 30.01 ps, bbtrim 105 against 103.2, and 104 at the end of the fast phase, G 100.69 against 101.93 |
| dtc_drift | G 98.37 against 98.34 expected, from 103.15 at lock |
| calibration_error | period 2720 ps at 20.15 MHz against 2266 ps, cal_error set, G 127.996 at coarse 3 as the rules give, cal_done low |
| gain_preset_far | preset 64.0, 37.9 codes off, lock at 33.21 us with cal_done set, G 101.92 against 101.93, coarse 1 kept |

Lock at an ordinary word comes at 32.99 to 33.21 us, 0.64 us later than with the earlier schedule at the table's presets, which is the first pass's minimum of 64 updates and the second pass's 32 against gear A's former 64.

The planted logic fault (tests/faults/lms_pairing_late.patch, the LMS sign taken one edge early), applied with its context refreshed to a copy of the tree committed as 73e8912, gives `failures = 24` with `python3 -m benches.logic` (182.5 CPU seconds on the shared machine). Every case with a fractional word differs from the reference during its first calibration, and several also miss one of their own checks.

With the plant at the first-cut ring's whole jitter estimate of 114.6 ps rms (`python3 -m benches.logic --bbpd-jitter estimate`, same day and commit, 67.2 CPU seconds), six cases miss: half_word (G 102.13 against 100.56), near_integer_18 (G 101.13 against 102.64), near_integer_19_99 (G 95.89 against 93.65), dtc_drift (G 99.56 against 98.35), calibration_error (no cal_error within 4000 cycles) and gain_preset_far (G 90.61 against 101.94, with cal_done set). At that jitter the noise alone puts a fair share of each gear's updates in both directions, so the convergence tests pass with G 16 codes off. cycle_slip and every check of lock held with loss_of_lock low still pass there. These figures are not a row. They show that calibration cannot be trusted at the ring's present jitter, which its redesign must bring under the specification's 15 ps in any case.

## Reference and RTL

The control reference follows the Logic design note register for register, and each of its domains reads the other's registers as they were before a common edge, as the RTL does. When the bench first ran against the RTL, the two differed in the points below. The note now settles each of them, and both follow it.

- The band register resets to 8.
- The both-signs gate judges the two counts after the present update.
- The settings bundle carries the band and CTRL's calibration fields, is formed from the registers before the edge and is launched whenever it changes, and its FREQ flag holds the div_clk flags at zero until CAL.
- The calibration word runs through the PRESET of a retry.
- MOVE counts only edges at which the requested word has been launched.
- STATUS lock takes ref_lost through a synchronizer, and ref_lost clears after 8 reference toggles.
- A reference loss reaches the ref_clk domain as a toggle, and sets loss_of_lock only from LOCKED with lock asserted.
- The offset loop's fast phase counts 64 updates (now from the end of gear A's first pass), and clearing cal_enable ends a calibration at the next edge.
- Gain presets saturate at G_MIN and G_MAX, from gain_preset and from the table alike.
- A search that ends at band 15 goes on without a final count.
- STATUS masks cal_done and cal_error from a FREQ write to the next calibration.

## What the cases showed about the design

- A near-integer word is calibrated at its ratio plus or minus 1/8, so G differs by about 1/(8 N) of a period at the requested word (0.71 code at 17 + (2^20 - 100)/2^20, 102.64 at the calibration ratio against 103.35 at the word). Tracking removes it at 2^lms_step LSBs each time the code steps by a whole period, and that word does so once in 10,486 cycles. Scaling G by the ratio of the two words when the requested word is sent would remove most of it. The logic now does that at the move (the Logic design note, The move back to the requested word): in move_rescale G goes from 84.125 to 84.742, the control reference's G (N + F) at calibration over (N + F) requested, and ends 0.13 code from one period at the word.
- At 18.25 sign-LMS settles with G 0.5 code over one period (102.45 against 101.94). Tracking steps of 4 LSBs move no rounded code there, so the signs can balance away from the optimum.
- The earlier schedule ran the LMS during the offset loop's fast phase, when bb_early hardly correlates with s, and took a gear B with a single lowered update as converged. A preset 24 to 38 codes under one period then ended calibration 8 to 18 codes short with cal_done set (the failure note "Logic: one lowered update in gear B passed for convergence"). The LMS now waits for the fast phase, gear A runs until its directions balance, and gear B needs a quarter of its updates each way. In scratch runs of the control reference around this plant at 18.25 (model.discrete.Loop, 2026-12-21, with the presets loaded in PRESET), every preset from 64 to 126 in steps of 2, at bbpd jitter of 0, 5, 10 and 15 ps and up to three seeds, ended with cal_done set and G within 1.56 codes of one period at lock, and within 1.34 codes 300 cycles later. With the plant's DTC delays scaled about code 0 by 0.8, 0.85, 1.2 and 1.4 (one period from 127 to 73 codes at the table's coarse setting) and presets from 64 to 120 in steps of 8, the same holds within 1.18 codes at lock, after the coarse moves that the rules make. Lock then takes up to 42.1 us at a step of 0.8, where G ends above the drift window and coarse moves once.
- A reference whose period no coarse setting spans used to end calibration at coarse 2, because the restarts of an unconverged schedule used up the three moves (the failure note "Logic: schedule restarts used up the coarse moves"). Restarts are now counted apart, and calibration_error ends at coarse 3.
- Over 30 seeds of the control reference at the table's preset and 15 ps of jitter (scratch runs, 2026-12-21), G at lock lies 0.69 code rms from one period at 18 + 2^-20 (1.11 at most), against 0.78 (1.49) with the presets loaded at calibration start, and 0.53 (1.37) at 18.25 against 0.57 (1.56). near_integer_18 ends 0.27 code from one period at its calibration ratio. Tracking pulls an ordinary word in within a few hundred cycles, while a near-integer word tracks only on its rare whole-period steps.
- Loading the table's coarse 1 and G 101.0 in place of the reset coarse 2 and 95.0 moves the DTC's mean delay by 594 ps at 18.25 in the plant's tt DTC. Loaded at calibration start, the step came after the loop had acquired, and the offset loop's fast phase ended with bbtrim at 46 against a balance near 74, so the LMS ran with bb_early offset by 33 ps at first and 16 ps at the end of calibration (the failure note "Logic: DTC presets loaded after the loop had closed"). The presets now load in PRESET and ACQUIRE absorbs the step. lock_18_25 ends its fast phase at 72 against 73.9, and over 30 seeds of the control reference (scratch runs, 2026-12-21) it ends 0.5 step under the balance on average, 3.1 rms and 7.9 at most, against 30.8 under before.
- At 16.0 and 20.0 the loop is still acquiring from vpreset when calibration starts. After ACQUIRE's 200 cycles the detector error is still about -31 ps and +40 ps (control reference, seed 1), and the fast phase ends 10 and 16 steps from its balance, which the slow phase then works off. An ACQUIRE of about 300 cycles would cover it, for some 2 us more lock time. The fast phase now starts after gear A's first pass, at least 64 updates (1.3 us) later than it did.
- At 18.25 a dropped reference edge is followed rather than slipped when the accumulator holds 1/2. The divider edge walks back a whole reference period (20 ns) and D comes back to D_lock, 15 cycles after it left in cycle_slip. With a departure of 64 cycles needed for a loss, lock stayed asserted through the walk (the failure note "Logic bench: cycle_slip's outcome hung on the modulator's phase"). A departure of 8 cycles is now a loss (the Logic design note, Edge counter and lock). To choose the number we dropped one reference edge in the control reference around this plant (scratch runs, 2026-12-21, seed 1) at every word from 16.0 to 19.9375 in steps of 1/16, at 16 consecutive edges from 100 cycles after lock. Of the 1024 drops, 114 were followed back, and D was off D_lock for 13 to 18 cycles in those (13 at 16.25, 18 at 18.0625). The others slipped. In the same reference D never left D_lock in 20,000 cycles after lock at 16.0, 17.0625, 18.25, 18.5, 18 + 2^-20, 19.99 and 20.0, three seeds each at 15 ps of bbpd jitter. Eight cycles leave 5 cycles of room under the shortest walk.
