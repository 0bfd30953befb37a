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

The drift bench measures the DTC step at both temperature ends and both supply ends. At tt, coarse 1:

| | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| -40 C | 11.14 ps | 10.71 ps | 10.42 ps |
| 100 C | 11.27 ps | 10.97 ps | 10.71 ps |

The step moves by 5 to 6.5 % across the supply range and by 1 to 3 % across temperature. At ss and -40 C it moves by 9.7 % across the supply (coarse 0), because the sharpener is slowest there. G is one output period over the step, so G held from one end to the other moves by the same share.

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

## Coarse and gain tables

At the start of calibration the logic takes the coarse setting from COARSE_TABLE[band][N - 16] and G from GAIN_TABLE[coarse][N - 16]. `make characterise` (`python3 -m benches.tables`) runs the model, osc, dtc and bbpd benches at tt and writes rtl/rawtide_tables.svh from the osc and dtc benches, together with the logic bench's plant parameters (the Logic bench notes, Plant). Rerun it on a clean tree whenever the ring or the DTC changes, and commit both outputs with the change.

Each column stands for one word: the middle of N to N + 1 (for example 925 MHz for N = 18), and 1.0 GHz for N = 20. GAIN_TABLE is that word's output period over the tt step of the coarse setting, rounded and kept within 64 to 127. For COARSE_TABLE we read the band as a measure of the die. If the search picked band b for the word f, the ring on this die runs at f / f_tt(b) of its tt speed, and we take the DTC on this die to be faster than at tt by that ratio to the power 1.8. The setting whose predicted G lies nearest 96 is chosen, so a die whose ring needs a high band gets a short range. The exponent comes from the osc and dtc benches at ss_hot and ff_cold (band 8 at 0.85 V against the coarse 1 span), which give 1.6 and 2.0, because the DTC's resistor and MIM corners move with the fet corner there while the ring follows the fets alone. The ring's redesign will change this ratio, and it should then be measured again.

Icarus takes no array parameters, so the file holds two flat vectors. Entry [i][j] is at COARSE_TABLE[2 * (5 * i + j) +: 2] and GAIN_TABLE[8 * (5 * i + j) +: 8]. For example, at tt the search picks band 8 for 912.5 MHz (N = 18), COARSE_TABLE gives coarse 1 there, and GAIN_TABLE[1][2] is 101, against a calibrated G of 102 at that word.

The window and clamp rules of the logic are unchanged (G within 72.0 to 120.0 at the end of the schedule, clamps 64.0 and 127.996, three coarse moves at most). The drift bench below shows that they hold G with this DTC.

## Drift bench

`drift` is a command bench (`python3 -m benches.drift`). Within the corner's process, including its resistor and capacitor corners, it rewrites the corner's header to -40 and 100 C and to 1.71 and 1.89 V and runs:

1. at each temperature end, at the corner's own supply, every band of the ring at vtune = 0.85 V and the DTC at all four coarse settings;
2. at each temperature end and each supply end, the bands and coarse settings that the other temperature end chose, with the ring at 0.4, 0.85 and 1.3 V.

The ring is loaded as in the osc bench, whose circuit the bench takes from benches/osc.sp until benches/ring_fixture.spice exists. The DTC runs on the dtc bench's circuit, with its coarse search or with codes 127 and 0 on two edges for each setting needed.

The words run from 0.8 to 1.0 GHz in 0.5 MHz steps, plus both sides of every word where the search changes band, since the worst word lies there. For each word the band is chosen as the logic's search does it, with a binary search on 64-cycle counts and then the nearer of two bands on 256-cycle counts, counting whole divider periods. The coarse setting starts from COARSE_TABLE at the word that calibration runs (F plus or minus 1/8 for a near-integer word) and moves while G is clamped or outside 72 to 120. Each choice is then held at the other temperature end and at both supply ends. The lock voltage comes from the held band's curve, linear between its three points and beyond them. G held is the word's period over the held step.

| drift bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| hold_margin_v (row band_hold, at least 0 V) | -4.81 V | -5.28 V | -4.66 V |
| g_margin_codes (row dtc_hold, at least 0) | 6.71 | 13.39 | 16.15 |

The lock voltage misses by volts because the first-cut ring moves by about a third from -40 to 100 C at one band, and its gain covers a few %. The extrapolated voltages only show how far outside the range the word lands. band_hold stays open in signoff/pending until the ring's redesign for drift and supply lands, and that redesign, not the reference path, is what makes it pass.

G stays at least 6.7 codes from its clamps in every case. The worst case at tt is a word near 988 MHz chosen at -40 C, where the ring runs slow, picks a high band and the table starts on a short range. The window rule moves coarse until G lands at 120.0, and holding at 100 C and 1.89 V takes G to 121.3. Every case is listed in drift_cases.txt in the run folder, and the log names the worst word, band, temperatures and supplies.

## CPU time

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| dtc | 301 s | 285 s | 282 s |
| bbpd | 66 s | 61 s | 78 s |
| drift | 190 s | 126 s | 135 s |

The dtc bench is over its aim of 3 CPU minutes. Its deck is the same as before, apart from its tolerances, but the cells it loads cost more. The resistor DTC has more nodes, and the bbpd, which the bench keeps as the DTC's load together with the PFD, now carries its trim and seven latches. In a 16-code sweep at tt (reltol 5e-4), putting the bbpd's input inverter in place of the whole bbpd cut the time from 50 to 19 CPU seconds. A lighter bbpd latch, or a dtc bench loaded by the bbpd's input stage alone, would bring it under 3 minutes, and the second would need the project's agreement that the input stage is the next stage.
