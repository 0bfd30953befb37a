# Reference path: DTC, bbpd trim and drift

The reference edge leaves refbuf as ref_buf, and the DTC delays it by G (1 - a) steps before it reaches the PFD and the bbpd as ref_dtc. Inside the bbpd a delay trim, stepped by the logic's offset loop, moves the reference edge that the flop compares. The logic starts its calibration from two tables written by a generator, and a drift bench checks that the band and the coarse setting chosen at one temperature still hold at the other. Every figure below comes from the schematic, with junction areas and estimated wire loads, run with `signoff sim signoff/rawtide.toml BENCH --corner CORNER` on 2026-12-21. No layout of these blocks exists yet.

## DTC

The ramp node is held at 0 V by the reset nfet while ref_buf is low. When ref_buf rises, the ramp charges from vdd through a pfet switch and a res_high_po leg, and the sharpener fires when the ramp crosses its threshold. The load on the ramp is a 680 fF fixed MIM capacitor plus 127 MIM units in binary groups, so each unit adds R Cu ln(vdd / (vdd - Vth)) to the delay, with Cu the unit's capacitance. The code is latched while ref_buf and ref_dtc are both low, as before, to avoid the second edges described in the failure note "DTC: a code change on a high ramp made a second edge".

We charge through resistors rather than pfet currents because of the supply. With pfet currents the range fell by up to 19 % at tt and 25 % at ss from 1.71 to 1.89 V (both at -40 C), which no drift window could absorb. A ramp through a resistor crosses a fixed share of vdd at a time that hardly depends on vdd, so what is left comes from the sharpener's threshold, which is not exactly a fixed share. Its first stage is a 6 um high-Vt pfet over a 12 um nfet, sized so that the threshold's temperature drift cancels most of the resistor's +7 %.

The coarse pins select how many legs run in parallel, 1.3 apart. Coarse 3 is the base leg alone (4.9 kOhm) and is the longest range. Each leg has its switch pfet next to vdd and its static enable next to the resistor, so a disabled leg keeps no charge from one ramp to the next.

| Coarse setting | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 (all legs) | 1070 ps | 1619 ps | 671 ps |
| 1 | 1366 ps | 2068 ps | 855 ps |
| 2 | 1754 ps | 2658 ps | 1098 ps |
| 3 (base leg) | 2266 ps | 3437 ps | 1418 ps |

These are the spans of the dtc bench's coarse search (codes 0 and 127). The bench then sweeps all 128 codes at the setting it chose.

| dtc bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse setting | 1 | 0 | 3 |
| range_ps (row dtc_range, at least 1250) | 1365.6 | 1619.4 | 1418.8 |
| INL, end-point line | 2.07 ps | 1.93 ps | 2.09 ps |
| Delay at code 0 | 1825 ps | 1982 ps | 2062 ps |

The bench runs without device bypass, which gave the loop a wrong operating point of the bias at ff_cold. In one comparison at tt (a looser tolerance and the bbpd before its twin was simplified), bypass moved the range by 0.4 ps and the INL by 0.16 ps and saved a fifth of the CPU time, so we left it off rather than prove it equal at every corner. We also tried a looser time-step tolerance (reltol 5e-4 in place of 2e-4). It saved a quarter of the CPU time, but at ss_hot it moved the INL of codes 0 to 31 by 0.6 ps against a run with 5 ps steps, where 2e-4 stays within 0.25 ps, so the bench keeps 2e-4.

### Drift over temperature and supply

The drift bench measures the DTC step at both temperature ends and both supply ends, with a looser tolerance than the dtc bench (Drift bench, below). At tt, coarse 1 (`signoff sim signoff/rawtide.toml drift --corner tt`, schematic, 2026-12-21):

| | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| -40 C | 11.13 ps | 10.71 ps | 10.42 ps |
| 100 C | 11.26 ps | 10.97 ps | 10.70 ps |

The step moves by 5 to 6.7 % across the supply range and by 1 to 3 % across temperature. At ss and -40 C the coarse 0 step falls from 12.91 to 11.68 ps (9.5 %) from 1.71 to 1.89 V, because the sharpener is slowest there. G is one output period over the step, so G held from one end to the other moves by the same share.

## bbpd delay trim

The offset loop in the logic steps bbtrim[6:0] to move the bbpd's decision point onto the loop's lock point. The trim sits inside the bbpd on the compared reference edge, after the branch that clocks the comparator's tail, so it moves only the bbpd and never the PFD. A higher code is a later reference edge at the flop.

ref_late drives an 8 um inverter and a 2.16 kOhm res_high_po into ref_trim. ref_trim carries 127 units of nfet gate (0.42 x 0.25 um) in binary groups, and a small inverter of the unit's own size drives each group's channel side: vss when the bit is set, so the unit's channel forms as ref_trim falls, and vdd when it is clear, so no channel forms. A set unit adds about 1.2 ps to the falling edge of ref_trim. The step follows the resistor and the gate oxide, and the oxide moves the other way from the resistor at the slow and fast corners, so the step stays within 0.94 to 1.44 ps across the three corners. The 2 um over 1 um threshold inverter after ref_trim offsets the resistor's temperature drift.

The divider's compared edge passes an identical chain with its units fixed at code 64 (bit 6 on vss, the others on vdd), so code 64 is the zero-offset code at every corner. Both inputs still see the same input inverter, and the loads on ref_dtc and div_out stay within 0.04 fF.

The code passes seven latches (the DTC's latch cell) that are open only while ref_clk and ref_late are both low. The logic writes bbtrim on div_clk, just after a decision, and the new code reaches the units after the reference edge has fallen. The bbpd bench checks this by swapping the code between 64 and 63, every bit at once, 0.2 ns before each of the six decisions. An unlatched array would shift those decisions by the charge of 127 units switching.

| bbpd bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| Wrong decisions at 2, 5 and 10 ps (row bbpd_decisions) | 0 | 0 | 0 |
| bb_early settled before div_clk (row bbpd_settled_before_div_clk) | 11.21 ns | 11.13 ns | 11.26 ns |
| Input load difference (row bbpd_load_balance) | 0.017 fF | 0.033 fF | 0.013 fF |
| Offset at code 64 (row bbpd_offset) | 0.26 ps | 0.28 ps | 0.13 ps |
| Trim span, code 64 to 0 | 77.8 ps | 88.2 ps | 66.4 ps |
| Trim span, code 64 to 127 | 74.1 ps | 83.8 ps | 63.3 ps |
| trim_span_ps, the lesser (row bbpd_trim_span, at least 60) | 74.1 ps | 83.8 ps | 63.3 ps |
| Mean step, code 0 to 127 (trim_step_mean_ps, for the model) | 1.20 ps | 1.35 ps | 1.02 ps |
| Largest step (row bbpd_trim_step, at most 1.5) | 1.29 ps | 1.44 ps | 1.14 ps |
| Smallest step, and steps that do not move later (row bbpd_trim_monotonic) | 1.18 ps, 0 | 1.29 ps, 0 | 0.94 ps, 0 |
| bbpd power | 0.094 mW | 0.087 mW | 0.102 mW |

The spans come from the decision point itself, found by bisection at codes 0, 64 and 127. The steps come from one short run per code, at every carry below 64 (0 to 1, 1 to 2, 3 to 4, up to 63 to 64), and at 2 to 3, 64 to 65 and 126 to 127. In a binary array the steps that can reverse are the carries, and the steps are largest at the low codes, where the ramp on ref_trim is fastest. Each run times the edge by the area between ref_dtc and the comparator's reference input over a fixed window, because their crossings scatter by 0.2 ps with the time step while the areas change smoothly from code to code.

The planted circuit fault tests/faults/bbpd_trim_bit0_copy.patch draws the bit-0 group with two units, as if copied from bit 1. Applied to a copy of the project at 94c7a11 and run with `signoff sim signoff/rawtide.toml bbpd --corner tt` (schematic, 2026-12-21), it gave a largest step of 2.57 ps, so bbpd_trim_step misses, while every other bbpd row was still met. The carries from odd codes to the next power of two then moved the edge by as little as 0.001 ps, which the monotonic row, counting steps of zero or less, did not catch.

## Coarse and gain tables

At the start of calibration the logic takes the coarse setting from COARSE_TABLE[band][N - 16] and G from GAIN_TABLE[coarse][N - 16]. `make characterise` (`python3 -m benches.tables`) runs the model, osc, dtc and bbpd benches at tt and writes rtl/rawtide_tables.svh from the osc and dtc benches, together with the logic bench's plant parameters (the Logic bench notes, Plant). Rerun it on a clean tree whenever the ring or the DTC changes, and commit both outputs with the change.

Each column stands for one word: the middle of N to N + 1 (for example 925 MHz for N = 18), and 1.0 GHz for N = 20. GAIN_TABLE is that word's output period over the tt step of the coarse setting, rounded and kept within 64 to 127. For COARSE_TABLE we read the band as a measure of the die. If the search picked band b for the word f, the ring on this die runs at f / f_tt(b) of its tt speed, and we take the DTC on this die to be faster than at tt by that ratio to the power 1.5 (DTC_EXPONENT). The setting whose predicted G lies nearest 96 is chosen, so a die whose ring needs a high band gets a short range.

The redesigned ring hardly moves with temperature, so its band now tells the process alone, while the DTC still drifts by 1 to 3 % with temperature and 5 to 10 % with the supply. We measured the exponent from the drift bench's runs at ss_hot and ff_cold on 2026-12-21 (schematic): the band frequencies at vpreset in the bands that words from 0.8 to 1.0 GHz use (11 to 15 at ss, 0 to 5 at ff) against the osc bench's tt bands at 0.85 V, and the four coarse spans against the dtc bench's at tt. One power does not fit both sides, as ss gives 1.56 to 1.95 and ff 1.27 to 1.48. With 1.5 every measured step lies 0.6 to 10 % above its prediction, and the drift window absorbs that. The first ring's 1.8 puts the ff steps 14 to 20 % off.

The tables in rtl/rawtide_tables.svh still come from the characterisation at 1bbeddd, made on the ring before its redesign. `make characterise` must be run again on the new ring. We ran the generator's table functions dry (not committed) on the osc and dtc benches at tt (`signoff sim signoff/rawtide.toml osc --corner tt` and `dtc --corner tt`, schematic, 2026-12-21), and they change twelve entries of COARSE_TABLE, all in bands 4 to 11:

| Band | Now, N = 16 to 20 | After make characterise |
|---|---|---|
| 4 | 3 3 3 3 3 | 2 3 3 3 3 |
| 5 | 2 2 3 3 3 | 2 2 2 3 3 |
| 7 | 1 2 2 2 2 | 2 2 2 2 2 |
| 8 | 1 1 1 1 2 | 1 1 2 2 2 |
| 9 | 0 1 1 1 1 | 1 1 1 1 1 |
| 10 | 0 0 0 1 1 | 1 1 1 1 1 |
| 11 | 0 0 0 0 0 | 0 0 1 1 1 |

GAIN_TABLE stays as it is, because the DTC has not changed (its tt spans came out equal to the 0.1 ps). With the new COARSE_TABLE in place of the present one, the drift bench's runs below (their own ring and DTC figures, every step the new choices need among them) give a g_margin_codes of 14.56 at tt, 13.50 at ss_hot and 16.20 at ff_cold, where the present tables give 3.25 at tt. The ss and ff figures do not move, because there the coarse range's ends set them (Drift bench). Note that the exponent was fitted on the same runs.

Icarus takes no array parameters, so the file holds two flat vectors. Entry [i][j] is at COARSE_TABLE[2 * (5 * i + j) +: 2] and GAIN_TABLE[8 * (5 * i + j) +: 8]. For example, at tt the search picks band 9 for 912.5 MHz (N = 18), COARSE_TABLE gives coarse 1 there, and GAIN_TABLE[1][2] is 101, against a calibrated G of 102 at that word.

## Drift bench

`drift` is a command bench (`python3 -m benches.drift`). It loads the ring through benches/ring_fixture.spice, as the osc bench and the core do, and the DTC through the dtc bench's circuit. Within the corner's process, including its resistor and capacitor corners, it rewrites the corner's header to -40 and 100 C and to 1.71 and 1.89 V and runs:

1. at each temperature end, at the corner's own supply (the choosing ends), every band of the ring with vtune at vpreset, and the DTC at all four coarse settings;
2. at each temperature end and each supply end (the holding ends), every band and coarse setting that either choosing end picked, with the ring at 0.55 and 1.15 V;
3. at a holding end, 0.4 and 0.5 V (or 1.2 and 1.3 V) in each band whose words land beyond those two points and within 0.1 V of the least margin.

The search runs at vpreset, which the bench reads from an operating point of the fixture, because the logic holds vctrl there through the filter's preset switch. The bias cell makes vpreset from its bandgap-type reference (Closed loop notes, Bias cell), so it sits at 0.844 to 0.853 V at the three corners and moves by under 2 mV across the supply. It used to be 0.4722 of the supply, 0.808 V at ss_hot and 0.893 V at ff_cold.

The words run from 0.8 to 1.0 GHz in 0.5 MHz steps (FREQ from 16.00 to 20.00 in steps of 0.01), plus both sides of every word where the search's choice changes. For each word the band is chosen as the logic's search does it, with a binary search on 64-cycle counts and then the nearer of two bands on 256-cycle counts. A window of x divider periods reads floor(x) or one more, depending on the divider's phase. Wherever a count can fall either way the bench follows both, so a word near a band change is judged on every band the search can keep.

The coarse setting follows the logic's calibration (the Logic notes, Clamps, coarse moves and the flags). It starts from COARSE_TABLE[band][N - 16] at the calibration word, so 17 + (2^20 - 5)/2^20, for example, calibrates at 18.125 - 5/2^20 in the column of N = 18. It then moves one step at a time while the calibrated G lies outside 72.0 to 120.0, three times at most. We take the step schedule to converge on the DTC's own G, so a G past a clamp also counts as outside the window. At F = 0 the logic never updates G, so the table's setting stands. The table reader, the calibration word and the constants are the model's control reference's own.

Every choice is then held at all four holding ends, its own temperature included. The lock voltage comes from the held band's curve, linear between its points and beyond them. Between 0.55 and 1.15 V the line is good to about 5 mV. Below 0.5 V the ring's gain falls to about half at ss and -40 C, where a line from 0.55 V reads a word at 0.4 V about 50 mV high, which is why the ends are measured wherever a word lies beyond the points near the least margin. G held is the word's period over the held step, and g_margin_codes is taken over the words whose F is not 0.

The DTC runs use the dtc bench's circuit with codes 127 and 0 on two reference edges for each setting, the coarse pins moving 14 ns after the second edge. They run at reltol 5e-4, where the dtc bench keeps 2e-4 for its INL. At tt, -40 C and 1.71 V the spans came out 0.05 to 0.13 % shorter at 5e-4, which moves G by 0.2 codes at most, for about a third less CPU time.

### Loop at the held lock points

The same cases also give the loop's bandwidth and margin where the held band locks. The bandwidth goes as Icp R1 Kvco / N, and Kvco / N is the ring's gain over its frequency times 50 MHz, so at each holding end the bench takes the case with the least and the case with the most gain over frequency on its held curves (the line through the curve's points there). For each of these up to eight cases it runs, at the holding end:
- the ring 50 mV either side of the lock voltage, both runs with one time step, for the local gain;
- the filter's transimpedance from a current into vctrl to vtune, by AC analysis from 1 kHz to 100 MHz with the ring on vtune at the held band and lock voltage, and the V-to-I's transfer from the same run, with vring held for AC as in the model bench;
- the pump's up current into vctrl held at the lock voltage, on a bias cell of its own, with the trim forced to 0.9 V (the trim acts on the sink alone).

The model's continuous part (model/continuous.py) then gives the crossover and the margin, with the detector's half-period delay, as the model bench does. The bench prints held_bandwidth_least_mhz, held_bandwidth_most_mhz and held_margin_least_deg with the case of each, for the project rows loop_bandwidth_held_low and loop_bandwidth_held_high (both 0.75 to 1.33 MHz) and phase_margin_held (at least 55 degrees). The ring runs follow the filter's AC runs in one deck per holding end, with the hold on vring set to 1e-18 F in between (failure note Drift bench: the ring runs after the filter's AC runs did not oscillate), and the pump has a small deck of its own, because its operating point in the ring's deck cost more than the whole pump deck.

| Held loop, drift bench at 5829535 | tt | ss_hot | ff_cold |
|---|---|---|---|
| held_bandwidth_least_mhz (row loop_bandwidth_held_low) | 0.927 | 0.852 | 0.935 |
| its word, band, holding end and lock voltage | 996.630 MHz, band 10, -40 C 1.71 V, 1.057 V | 962.000 MHz, band 15, -40 C 1.89 V, 0.495 V | 965.366 MHz, band 3, -40 C 1.71 V, 1.110 V |
| the ring's gain there | 14.32 %/V | 12.72 %/V | 14.33 %/V |
| held_bandwidth_most_mhz (row loop_bandwidth_held_high) | 1.057 | 1.051 | 1.028 |
| held_margin_least_deg (row phase_margin_held) | 63.3 | 62.3 | 63.0 |
| Icp over the held points | 92.7 to 101.2 uA | 81.8 to 89.7 uA | 108.6 to 117.6 uA |

The bandwidth stays within 0.85 to 1.06 MHz over the held points and the margin at 62.3 degrees or more. The least bandwidth at ss_hot comes from the ring's lower gain at 0.495 V, and the pump's current moves by about 4 % with the supply at a fixed temperature.

The runs at 5829535 also moved the bench's other figures, because vpreset no longer follows the supply (Closed loop notes, Bias cell):

| drift bench at 5829535 | tt | ss_hot | ff_cold |
|---|---|---|---|
| hold_margin_v (row band_hold) | 0.189 V | 0.085 V | 0.161 V |
| its word, band, holding end and lock voltage | 981.42 MHz, band 11, -40 C 1.89 V, 0.591 V | 961.37 MHz, band 15, -40 C 1.89 V, 0.485 V | 840.77 MHz, band 0, -40 C 1.71 V, 1.139 V |
| g_margin_codes (row dtc_hold) | 12.72 | 13.50 | 16.20 |
| vpreset at the choosing ends | 0.850 V | 0.858 V at -40 C, 0.844 V at 100 C | 0.853 V at -40 C, 0.851 V at 100 C |
| CPU seconds (user and system), of which the held loop's decks | 837, 122 | 689, 86 | 672, 89 |

These runs shared the machine with other simulations (a load average of 6 to 8 on 8 cores), and the bench at 4a089ac took 550 CPU seconds at tt in the same conditions against 170 in the CI run of 8ee102e, so the times are about four times a free machine's. The held loop's decks are 11 to 15 % of each run.

Every figure below is from `signoff sim signoff/rawtide.toml drift --corner CORNER` at commit 0570c3b, schematic, 2026-12-21, on the ring with its gate filter and the tables of `make characterise` at 2e6a8ae.

| drift bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| hold_margin_v (row band_hold, at least 0 V) | 0.197 V | 0.005 V | 0.118 V |
| its word and band | 995.899 MHz, band 10 | 956.118 MHz, band 15 | 845.966 MHz, band 0 |
| chosen at, held at | -40 C 1.8 V, 100 C 1.71 V | 100 C 1.71 V, -40 C 1.89 V | 100 C 1.89 V, -40 C 1.71 V |
| lock voltage there | 1.103 V | 0.405 V | 1.182 V |
| g_margin_codes (row dtc_hold, at least 0) | 14.68 | 13.50 | 16.20 |
| its word, band and coarse setting | 846.555 MHz, band 8, coarse 1 | 999.500 MHz, band 15, coarse 0 | 800.500 MHz, band 0, coarse 3 |
| G chosen, G held | 107.68 at 100 C 1.8 V, 113.32 at -40 C 1.89 V | 77.50 at -40 C 1.71 V, held there | 111.80 at -40 C 1.89 V, held there |
| vpreset | 0.850 V | 0.808 V | 0.893 V |
| CPU seconds (user and system) | 238 | 222 | 237 |

The run at 6c14d8a, before the gate filter and the new tables, gave 0.195, 0.004 and 0.118 V, and 3.25, 13.50 and 16.20 codes. The new tables moved tt's G margin from 3.25 to 14.68 codes, as the dry computation with the exponent of 1.5 had said.

Both rows are met at all three corners, and band_hold has come off signoff/pending. At ss_hot, however, band_hold holds by 4 mV, against the 50 mV that the design aims at. Its worst word lies at the change from band 14 to band 15 at 100 C, where the search can keep band 15 and the loop locks at 0.622 V. At -40 C and 1.89 V band 15 runs 2.5 % faster at 0.55 V than at 100 C and 1.71 V, and its gain below 0.5 V is only 6.7 %/V, which takes the lock voltage down to 0.404 V. Two things outside the reference path set this figure:
- the top band drifts far more with temperature than the middle one (at ss, 1.71 V and vpreset, band 15 runs 2.0 % faster at -40 C than at 100 C, band 8 only 0.4 %);
- vpreset follows the supply to 0.808 V at 1.71 V, 42 mV under the middle of the range, so every band chosen at ss_hot starts that much nearer 0.4 V.

The second has gone since vpreset comes from the bias cell's reference. At 5829535 the search at ss_hot runs at 0.844 V, its worst case locks at 0.485 V, and band_hold is 0.085 V (the tables above).

Note that at 6.7 %/V the 4 mV margin is only 0.03 % of frequency. An error in the ring's frequencies that is common to the search and the held runs cancels, but one that differs between band 15 at 100 C and at -40 C does not, so this figure should not be read as better than about 10 mV (the ring settles to within 0.06 % in the runs' 3.5 ns, which is 9 mV here).

The ring's own check by the row's rule (the Ring oscillator notes, Drift and band hold) found 0.106 V at ss. It chose the nearest band at 0.85 V. The search at vpreset accounts for about 40 mV of the difference, and the counts, which can keep the faster band of a pair one count (0.4 %) early, for up to about 25 mV. We have not traced the rest.

At tt the present tables leave G 3.25 codes from its clamp. The word 981.855 MHz gets band 11 at 100 C, the table (from the ring before its redesign) starts it on coarse 0, and G calibrates at 118.87, inside the window. At -40 C and 1.89 V the DTC is 4.9 % faster and G reaches 124.75. The tables that the next `make characterise` writes start band 11 on coarse 1 at N = 19, and the least margin at tt becomes 14.56 codes (Coarse and gain tables). At ss_hot and ff_cold the ends of the coarse range set the margin. At ss the top words would need a range shorter than coarse 0 gives (G 77.5 at 999.5 MHz), and at ff the bottom words one longer than coarse 3 (G 111.8 at 800.5 MHz), so no table can do better there.

Every case is listed in drift_cases.txt in the run folder, drift_runs.json holds the band frequencies, curves and DTC steps, and the log names the worst word, band, temperatures and supplies.

## CPU time

User plus system time of one `signoff sim`, from /usr/bin/time, schematic, on the shared machine. The dtc and drift rows are runs of 2026-12-21 at 6c14d8a (the dtc deck is unchanged there), and the bbpd row comes from the earlier runs and was not repeated.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| dtc | 346 s | 270 s | 281 s |
| bbpd | 66 s | 61 s | 78 s |
| drift | 189 s | 184 s | 188 s |

The drift bench's budget is 4 CPU minutes a corner. At tt its 189 s split into 39 s for the two searches, 33 s for the DTC at the choosing ends, 62 s for the held curves and 52 s for the DTC at the four holding ends. At ss_hot and ff_cold two holding ends are the choosing ends, so their DTC runs are shared, and the ends of the range added 19 to 25 s. Earlier forms of the bench, with three points on every held band, took 253 and 264 s at tt, and the CPU time of one deck moved by up to a fifth between runs with the machine's load.

The dtc bench is over its aim of 3 CPU minutes. Its deck is the same as before, apart from its tolerances, but the cells it loads cost more. The resistor DTC has more nodes, and the bbpd, which the bench keeps as the DTC's load together with the PFD, now carries its trim and seven latches. In a 16-code sweep at tt (reltol 5e-4), putting the bbpd's input inverter in place of the whole bbpd cut the time from 50 to 19 CPU seconds. A lighter bbpd latch, or a dtc bench loaded by the bbpd's input stage alone, would bring it under 3 minutes, and the second would need the project's agreement that the input stage is the next stage.
