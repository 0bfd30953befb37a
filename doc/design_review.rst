Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. Three later reviews added cases: S1 to S5 from reading the plan's second revision, L1 to L10 from the first transistor loop, and V1 to V4 from the plan's revision after that. The tables keep each finding with its failing case, its severity, the fix, and the test or run that covers it now.

Every figure here is from the schematic unless it says model, and comes from the CI run of 2026-12-21 on commit 1941ffd (`make check`, which runs `signoff run signoff/rawtide.toml` over tt, ss_hot and ff_cold) by the bench named. The notes that each row points to (the Ring oscillator, Reference path, Phase-domain model, Closed loop and Logic bench notes) give the runs behind them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - At N = 18, F = 0.25 the divider edge is early by a of a period. A DTC delay of +a doubled the sawtooth at the detector, and no unsigned gain could cancel it.
     - misses the fractional spur, calibration fails
     - The code is G (1 - a). The divider has ratio latency 0, and the code uses the accumulator after the add, one rule for RTL, loop bench and model.
     - The RTL's directed tests check the codes at F = 0.25 in Icarus and in d_cosim. The loop bench's settling run prints sawtooth_pp_ps (project row loop_sawtooth, at most 25 ps): 15.0 ps at tt, 12.2 at ss_hot and 15.2 at ff_cold. Met.
   * - R2
     - One count in 64 cycles is coarser than a band's reach, so at ss_hot the search kept a band that needed vctrl near 1.5 V.
     - loop fails to lock for some words
     - Designed overlap, a final 256-cycle comparison of the two bracketing bands, and up to two band steps on drift.
     - The redesigned ring's bands overlap by 60 % or more at every corner (osc bench). The logic bench's lock_band_overlap case locks at a word in the overlap of bands 7 and 8, and the drift bench follows both outcomes of every count to the band the search keeps. Met.
   * - R3
     - The windowed lock detector flagged lock 1.5 % off frequency and never flagged it at integer words.
     - false lock, lock time fails
     - A never-reset count of reference minus divider edges, lock within one count for 4 x 64 cycles.
     - Logic bench: frequency_offset_no_lock never asserts lock 1.5 % off, integer_word locks at 17.0, and cycle_slip and reference_stop set loss_of_lock. A departure of the count lasting 8 cycles is a loss, which also catches a dropped edge that the loop walks back (the failure note "Logic bench: cycle_slip's outcome hung on the modulator's phase"). Met.
   * - R4
     - The loop gain spread over corners and N moved the crossover from 0.70 to 1.9 MHz and the margin to 50 degrees.
     - misses bandwidth and margin
     - Ring gain proportional to frequency, pump and ring current referred to one resistor type, margin set by the model at every corner and N.
     - Model bench at tt, ss_hot and ff_cold, N = 16, 18.25 and 20: loop_bandwidth and phase_margin met at every corner (model, the Phase-domain model notes). At the other temperature end within a process the pump current's spread takes the bandwidth out of its window, which the crossings run must settle (pending, crossings).
   * - R5
     - Binary band capacitors give steps that shrink toward the low bands, so coverage fell short at the corners.
     - misses the osc rows at a corner
     - 15 thermometer band capacitors with graded sizes for equal steps.
     - osc bench: steps of 5.2 %, least overlap 63.4, 60.3 and 64.5 % at tt, ss_hot and ff_cold. Met.
   * - R6
     - A DTC range set at ff_cold alone is twice as long at ss_hot, so its step and INL pass the spur budget.
     - misses the fractional spur at ss_hot
     - A 2-bit coarse range, with INL held in ps.
     - dtc bench: range 1365.6, 1619.4 and 1418.8 ps and INL 2.1, 1.9 and 2.1 ps at tt, ss_hot and ff_cold (Reference path notes). Met at the corners; the crossings are pending (L7).
   * - R7
     - Sign-LMS drifted G to a clamp at integer and near-integer words, where a - 1/2 keeps one sign.
     - false cal_error, spur margin
     - G is updated only while a - 1/2 has taken both signs, F = 0 holds G, near-integer words calibrate at F plus or minus 1/8.
     - Logic bench: integer_word, half_word, near_integer_word, near_integer_18 and near_integer_19_99 against the control reference. Met. The model's spur sweep includes near-integer words (frac_spur, below).
   * - R8
     - The sense-amplifier flop resolved 0.2 to 0.4 ns after the divider edge that clocks the LMS flops, which then took the old decision.
     - calibration fails on about half the words
     - bb_early is retimed on the falling edge of ref_clk and paired with the sign from one update earlier.
     - bbpd bench: bb_early settles 11.1 to 11.3 ns before the next div_clk edge at the three corners (project row bbpd_settled_before_div_clk). The pairing is in the RTL and the control reference, and the planted fault lms_pairing_late, which pairs the sign one edge early, gives 23 failures in the logic bench. Met.
   * - R9
     - The CPU budget left out faults, logic, flow and the block runs of the model and refspur benches.
     - margin only
     - Recounted, with a budget of 180 CPU-minutes for the whole of CI (L4, V4).
     - .ci/run prints the whole run's CPU-minutes; the table by bench is in the CPU time notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - With the bbpd's offset and the pump's static error making bb_early nearly constant, a DTC offset O stepped by sign-LMS has no equilibrium and winds to a clamp.
     - misses the fractional spur, G cannot converge
     - O leaves the code. The offset loop steps a 7-bit delay trim (bbtrim) on the bbpd's own ref_dtc input, after the PFD's branch, and the model carries the bbpd's offset and the static phase error.
     - bbpd bench: trim span 74.1, 83.8 and 63.3 ps each way and largest step 1.29, 1.44 and 1.14 ps at the three corners, monotonic. Logic bench offset_and_jitter (30 ps offset, 10 ps jitter): G converges and bbtrim ends within a step of its balance. The model's spur sweep runs with the bbpd's offset from three mismatch seeds (frac_spur, met at the three corners, README results table).
   * - S2
     - A band chosen at start-up can't hold lock as temperature or supply moves.
     - loses lock in use
     - The ring is current-fed from a temperature-compensated reference, so one band holds; the locked row band_hold measures it.
     - drift bench: hold_margin_v 0.197, 0.005 and 0.118 V at tt, ss_hot and ff_cold (row band_hold, at least 0). Met, with only 5 mV at ss_hot against the 50 mV aimed at, set by the top band's temperature slope and vpreset following the supply (Reference path notes, Drift bench).
   * - S3
     - Lock stays high while near-integer calibration runs the output at F + 1/8, and 19.99 would calibrate above the divider's range.
     - wrong clock flagged good
     - Near-integer words calibrate before lock at F + 1/8, or F - 1/8 where that would pass 20, and lock waits until the loop has settled at the requested word.
     - Logic bench near_integer_18 and near_integer_19_99: the output is at the requested word when lock is asserted, and lock holds. The model's lock_time is the worst of 18.25 and 18 + 2^-20, from power-up. Met.
   * - S4
     - G is frozen for near-integer words after start-up, so a 5 % drift of the DTC's delay leaves an in-band spur.
     - misses the fractional spur in use
     - G keeps tracking at the requested word in the cycles after each accumulator wrap.
     - Logic bench dtc_drift: the DTC's gain ramps 5 % after lock, and G follows within 1 code. Met.
   * - S5
     - A FREQ write while locked has no defined action.
     - retuning fails
     - A write clears lock and cal_done, takes the word whole and restarts from band search.
     - Logic bench frequency_sweep (16.0, 20.0, 16.0) and frequency_steps (900 to 903 MHz). Met.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - Band gaps at ss_hot: overlap -36 %.
     - misses osc_band_overlap
     - The ring's redesign, with the same 4-bit code.
     - osc bench at every corner: overlap 63.4, 60.3 and 64.5 %. Met.
   * - L2
     - The osc bench loaded the ring differently from the core, with two points a band.
     - model and lock-voltage error, CPU
     - One ring fixture (benches/ring_fixture.spice) for the osc, model, drift and loop benches, with five or more vtune points a band and the gain from the curve.
     - The tuning-curve plot draws the measured points. The transistor run starts within 0.2 % of the curve at tt (-1475 ppm) and ff_cold (+1330 ppm) with no probe, but 0.38 % off at ss_hot (-3799 ppm), where it still takes one (Closed loop notes). Open at ss_hot.
   * - L3
     - Margin and settling: the third pole loads the second, and the settled error still drifted over the last 40 cycles.
     - phase_margin at a corner, static error read too early
     - The model sets the filter for margin at every corner and N, from the measured transimpedance.
     - Model bench: least margin 61.1, 57.5 and 61.1 degrees at tt, ss_hot and ff_cold (row at least 55). Loop bench settle_drift_ps (project row loop_settle_drift, at most 5 ps): 1.73, 1.25 and 3.69 ps. Met.
   * - L4
     - CI took 188 CPU-minutes before the model, logic, faults and flow.
     - CI refused
     - A budget of 180 CPU-minutes for the whole of CI, printed by .ci/run.
     - .ci/run's printed figure, and the CPU time notes by bench.
   * - L5
     - benches/dtc.sp ran with device bypass.
     - dtc rows unproven
     - No deck uses bypass.
     - Every deck runs with bypass off (Reference path notes, DTC). Met.
   * - L6
     - The whole transistor loop has only run ten cycles.
     - lock on transistors unproven
     - One whole-transistor settling run at tt outside CI, with the extracted pump.
     - `make whole-loop` at tt with the extracted pump and the larger comparator (Whole-transistor settling run notes, commit b4ce6fb): it holds lock and answers the 200 ps step, with a static error of 26.5 ps against 21.7 ps in the settling run and 17.6 ps in the model, and a step error of 17.9 %. Its frequency error over the lock window is 33.0 ppm (39.2 ppm in the earlier run on the first extraction), over the specification's 20 ppm, because the transistor ring speeds up at a fixed vtune through the run (the off band capacitors of its second stage settle slowly). Run made; the ring's slow start is open (pending, whole-loop-lock).
   * - L7
     - The DTC's coarse settings and the PFD's reset pulse sit near their limits at the crossings of process and temperature.
     - dtc_range and reset pulse at a crossing
     - Run the dtc, pfd, osc and divider benches at the crossings and fix what misses.
     - The crossings run is not made yet (pending, crossings). The ring's own crossings are covered by the drift bench (L10).
   * - L8
     - `make lock-tt` ran 28 minutes silent and exited before its plot.
     - the main job fails on a fresh machine
     - The target follows the bench's log, draws its plot whenever the settling run left data, and reports the rows.
     - `make lock-tt` as in the README. Met.
   * - L9
     - The ring followed the supply at 62 %/V.
     - band_hold, supply-induced jitter and spurs
     - The current-fed ring with its own reference.
     - osc bench supply_pushing_pct_per_v 0.72, 0.03 and 1.38 at tt, ss_hot and ff_cold (project row osc_supply_pushing, at most 5). Met.
   * - L10
     - The locked corners did not bound the ring: ss at -40 C and ff at 100 C missed the range.
     - the output range fails at two crossings
     - The ring covers 0.8 to 1.0 GHz at both temperature ends within every process.
     - drift bench at every corner (band_hold, met above). ss at -40 C and 1.71 V reaches 1.077 GHz and ff at 100 C and 1.89 V comes down to 0.763 GHz (Ring oscillator notes). Met.

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - A drift path at 50 times the loop's time constant recentres too fast and saturates the bbpd trim.
     - calibration fails during recentring
     - No slow drift path: the ring's compensation holds the band (S2).
     - Not applicable to this ring. band_hold is met without one (drift bench).
   * - V2
     - FREQ writes walk a drift integrator to its rail.
     - loss of lock after a run of writes
     - No drift integrator. Every FREQ write restarts from the band search at vpreset.
     - Logic bench frequency_steps (1 MHz writes). Met.
   * - V3
     - The DTC can't follow temperature after lock if its delay moves more than its coarse setting spans.
     - frac_spur misses in the field
     - A resistor-leg ramp whose delay hardly follows supply and temperature, and the project row dtc_hold.
     - drift bench g_margin_codes 12.7, 13.5 and 16.2 at tt, ss_hot and ff_cold in the CI run of 1895ce7, schematic (row dtc_hold, at least 0). Met.
   * - V4
     - The CPU split did not add up.
     - CI refused on 2 cores
     - The split set from measured minutes, with lean block decks and no probes where the ring meets its table.
     - .ci/run's printed figure, and the CPU time notes.

Faults found on the landed design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - ring_bypass reached no circuit; slow supply ramps opened the ring's filter bypass early.
     - lock from power-up fails
     - ring_bypass wired to a new vco input; the timer only adds.
     - ring_startup bench, rows ring_startup and ring_startup_search_end. Met.
   * - F2
     - The README's results table and the vpreset failure note gave frac_spur from runs before the calibration merge.
     - hard limit's standing unclear
     - Both give the CI run of 1895ce7.
     - frac_spur -33.7 dBc worst, ss_hot, model. Met.
