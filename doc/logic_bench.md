# Logic bench

The logic bench closes rawtide_ctrl around the model's discrete-time plant (model/plant.py) in Icarus through cocotb, and clocks the model's control reference (model/control.py) with the same edges, bb_early and register writes. After every edge of ref_clk or div_clk, and every change of the register port, p, code, coarse, bbtrim, band, pump_enable, hold, lock and reg_rdata of the device must equal the reference's. Any difference is a failed check, logged with its time and signal (the first one of each signal). The plant is driven by the device's outputs, never by the reference's, so a wrong RTL also shows in each case's own outcome.

reg_addr walks over FREQ, CTRL, STATUS, GAIN and an unused address between writes, so every register is compared, and the cases read their flags, band and G from those reads. Writes are presented at a ref_clk fall and sampled at the next rise.

The plant takes its numbers from the tt parameter set in tests/cases/tt_parameters.py: schematic figures at tt from the CI run of 2026-12-20 on commit c5f4e3b. No osc table is committed, so the ring's 16 curves are rebuilt from the README's tuning range (0.553 GHz for band 0 at 0.4 V, 1.420 GHz for band 15 at 1.3 V), the 5.9 % band step, the 8.66 %/V gain and band 8's lock point of 0.808 V at 912.5 MHz. The bbpd trim is not drawn yet, so its step is the plan's 1 ps, and no bench gives the bbpd's jitter, so the set has none.

## Running it

```
signoff sim signoff/rawtide.toml logic --corner tt   # the rows' own run
python3 -m benches.logic --case cycle_slip           # one case, in build/logic/
```

benches/logic.py builds rawtide_ctrl with its tables, runs the cases, then compiles and runs the Icarus reset test (tb/rawtide_ctrl_reset_tb.sv, the same test as `make rtl-reset`). It prints one line a case, every failed check by case and name, `failures` (failed checks over all cases) and `unknown_outputs` from the reset test. A case that ends without its record, by a crash for example, counts as one failure. The command itself fails, and prints why, when the RTL, its tables or the reset test are missing, when a case it expects did not run, or when the reset test prints no count.

## Cases

| Case | Word | What happens | Checked besides every edge |
|---|---|---|---|
| lock_16_0, lock_18_25, lock_20_0 | 16.0, 18.25, 20.0 | power-up to lock | lock within 40 us, output within 10 ppm, mean detector error under 40 ps, flags, G within 1.5 codes of one period (fractional words) |
| lock_band_overlap | 18.8 (940 MHz) | target in the overlap of bands 8 and 9 | the word inside both bands' reach, then as above, band 8 or 9, vtune within 0.45 to 1.25 V |
| frequency_offset_no_lock | 18.25 | every band capped 1.5 % below the target | lock never asserted while the sequencer waits in LOCKWAIT, output 1.5 % low |
| cycle_slip | 18.25 | one reference edge dropped in lock | loss_of_lock set, lock low |
| integer_word | 17.0 | | as lock, G left at its preset |
| half_word | 18.5 | | as lock |
| near_integer_word | 17 + (2^20 - 100)/2^20 | | as lock |
| near_integer_18, near_integer_19_99 | 18 + 2^-20, 19.99 | calibration at the word plus or minus 1/8 | output at the requested word when lock is asserted, and after |
| offset_and_jitter | 18.25 | 150 nA drawn from vctrl (a 30 ps lock offset), 10 ps rms at the bbpd | offset 25 to 35 ps, G converged, bbtrim 88 to 100 |
| dtc_drift | 18 + (2^14 - 1)/2^20, lms_step 3 | DTC gain ramps up 5 % over 2000 cycles after lock | G within 1 code of its lock value over 1.05, lock held |
| frequency_sweep | 16.0, 20.0, 16.0 | FREQ writes after each lock | lock dropped by each write, each relock as lock_16_0 |
| frequency_steps | 900, 901, 902, 903 MHz | FREQ writes after each lock | as frequency_sweep |
| calibration_error | 18.25 at a 25 MHz reference | a period that no coarse setting of the DTC spans | the period beyond the DTC's longest range, then cal_error set, G at G_MAX, coarse 3, cal_done low |
| reset_mid_run | 19.0 (950 MHz) | reset pulse during calibration | reset values, FREQ back at 18.25, relock within 40 us |
| reference_stop | 18.25 | reference stopped for 1 us in lock | lock pin low within 12 divider periods, loss_of_lock once it runs again |
| late_reference | 18.25 | div_clk runs for 2 us before the reference starts | the watchdog reports the reference lost, then as lock with loss_of_lock low |
| gain_preset_far | 18.25, gain_preset 66 | G preset 29 codes under one period | the preset more than 24 codes off, then as lock, coarse kept at 2 |
| register_traffic | random | 30 seeded FREQ and CTRL writes and reference stops | every edge only |

calibration_error runs a 25 MHz reference at 18.25, so the output is 456 MHz and its period is 2192 ps, while the DTC's longest range (coarse 3) is 1840 ps. No band of the tt ring reaches 456 MHz, so the case halves every band's frequency, and the loop then locks as usual. G climbs through a restart, a coarse move to coarse 3 and a second restart, calibration ends with cal_done low, and tracking takes G to G_MAX, where it sits until cal_error is set.

register_traffic writes random words (integer, near-integer and ordinary) and random CTRL values (overrides, cal_enable, lms_step, enable) every 50 to 2500 cycles, and stops the reference now and then. It checks nothing but the comparison, which it carries into states and settings that no other case reaches.

## Results

From `signoff sim signoff/rawtide.toml logic --corner tt` on 2026-12-21: rawtide_ctrl in Icarus 13 around the model's plant with the tt parameter set. Every case met, `failures = 0` and `unknown_outputs = 0`. The 21 cases simulate 95,636 reference cycles, and the whole command took 71 CPU seconds (`/usr/bin/time`), against the bench's budget of 5 CPU-minutes.

| Case | Figure |
|---|---|
| lock_18_25 | lock at 30.96 us, G 94.48 against 94.81 codes a period, mean detector error -0.76 ps |
| near_integer_18 | output 1.2 ppm from the word when lock is asserted |
| offset_and_jitter | detector error 29.24 ps, bbtrim 94 |
| dtc_drift | G 90.97 against 90.74 expected |
| calibration_error | cal_error set, G 127.996 at coarse 3, cal_done low |
| gain_preset_far | lock at 34.81 us, G 95.39 against 94.81 |

The planted logic fault (tests/faults/lms_pairing_late.patch, the LMS sign taken one edge early), applied to a copy of the project, gives `failures = 26` in the same run. Each of the 17 cases with a fractional word differs from the reference during its first calibration, and 7 of them also miss their own G, flag or coarse checks (9 checks).

## Reference and RTL

The control reference follows the Logic design note register for register, and each of its domains reads the other's registers as they were before a common edge, as the RTL does. When the bench first ran against the RTL, the two differed in the points below. The note now settles each of them, and both follow it.

- The band register resets to 8.
- The both-signs gate judges the two counts after the present update.
- The settings bundle carries the band and CTRL's calibration fields, is formed from the registers before the edge and is launched whenever it changes, and its FREQ flag holds the div_clk flags at zero until CAL.
- The calibration word runs through the PRESET of a retry.
- MOVE counts only edges at which the requested word has been launched.
- STATUS lock takes ref_lost through a synchronizer, and ref_lost clears after 8 reference toggles.
- A reference loss reaches the ref_clk domain as a toggle, and sets loss_of_lock only from LOCKED with lock asserted.
- The offset loop's fast phase counts its first 64 updates after calibration start, and clearing cal_enable ends a calibration at the next edge.
- Gain presets saturate at G_MIN and G_MAX, from gain_preset and from the table alike.
- A search that ends at band 15 goes to ACQUIRE without a final count.
- STATUS masks cal_done and cal_error from a FREQ write to the next calibration.

## What the cases showed about the design

- A near-integer word is calibrated at its ratio plus or minus 1/8, so G is off by up to 1/(8 N) of a period at the requested word (1.4 codes at 17 + (2^20 - 100)/2^20, where G ends at 94.75 against 96.13). Wrap tracking removes it at 2^lms_step LSBs a wrap, and that word wraps once in 10,486 cycles. Scaling G by the ratio of the two words when the requested word is sent would remove most of it.
- At 18.25 sign-LMS settles with G 0.3 code under one period (94.48 against 94.81). Tracking steps of 4 LSBs move no rounded code there, so the signs can balance away from the optimum.
- A preset a quarter or more off now costs one restart of the step schedule, about 200 reference cycles, so gain_preset_far locks 3.8 us later than lock_18_25.
