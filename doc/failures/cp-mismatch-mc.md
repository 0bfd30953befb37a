# Pump: the comparator's offset at low vctrl took two mismatch samples past 2 %

On the extraction the ten-sample mismatch run at tt gave 0.52 % to 4.41 %, and samples 1 and 8 missed the specification's 2 % at vctrl = 0.4 V. The trim had moved dn 4.4 % above up in sample 1 and 3.5 % below it in sample 8, both further from balance than with the trim held. So the trim loop balanced the replica at the wrong point, and the comparator was the first suspect.

## Cause

We took sample 1 apart on its own draws. The kit scales each device's mismatch by 1/sqrt(l w mult), so a copy of the sample's netlist with mult = 1e12 on a group of devices loses that group's mismatch and keeps every other draw (without the comparator's or the OTA's mismatch, the untrimmed figures stayed within 0.01 %). The last column is sense minus dummy at the rising edge of ref_clk, averaged over the last 20 cycles before the trimmed hold, which is where the trim loop holds the comparator's threshold.

| Mismatch removed from (sample 1, pump bench deck at tt, extracted) | Trimmed mismatch | Threshold at 0.4 V |
|---|---|---|
| nothing | 4.41 % | -64 mV |
| the whole comparator | 1.34 % | -15 mV |
| the OTA | 4.24 % | -64 mV |
| main and replica sources, sinks, trim devices and switches | 3.52 % | not read |
| the preamplifier's p pair | 3.82 % | -56 mV |
| the preamplifier's n pair and both tails | 4.42 % | -64 mV |
| the folding mirrors and diode loads | 2.99 % | -45 mV |
| the StrongARM | 2.72 % | -41 mV |

The comparator's random offset was therefore about 49 mV at 0.4 V in this sample, against a sigma of about 6 mV for the difference of the input pair alone. At 0.4 V only the preamplifier's p pair conducts, and its drains sat at 0.79 V with its source at 1.16 V. A DC operating point with 2 mV between sense and dummy gave a preamplifier gain of 1.36 at 0.4 V and 2.1 to 2.2 at the other points (extracted, tt). The folding mirrors (1 by 1 um), the lvt diode loads (2 by 0.5 um, about 11 mV sigma each) and the StrongARM were referred to the input nearly unamplified.

The same runs give the loop's sensitivity. Removing the comparator's 49 mV moved the trimmed figure by 3.07 % at 0.4 V (0.063 %/mV), and 21.7 mV moved it by 1.06 % at 0.7 V (0.049 %/mV). With a 6.35 ns window and a 98 uA pump that corresponds to about 385 fF on the sensing node, which we take to be the MIM and its 53 fF of wiring together with the preamplifier's gates, the replica's always-on switches and the replica's drain junctions, since all of them move with sense. The wiring added to the MIM is therefore a small part of the sensitivity, and the window was short because reset fell 3.6 ns after ref_clk did.

## Fix

The comparator (cp_comparator) now has more gain before the StrongARM and larger devices where the offset comes from, and the window opens earlier:

| Device | Before | Now | Why |
|---|---|---|---|
| MAL1, MAL2 (lvt diode loads) | 2 by 0.5 um | 2 by 2 um | gain 2.4 at 0.4 V and 3.7 to 3.8 at the other points, outputs 0.77 to 0.89 V (schematic, tt) |
| MAF1, MAF2, MAF1C, MAF2C (folding mirrors) | 1 by 1 um | 2 by 2 um | four times the area at the same overdrive |
| M1, M2 (StrongARM pair) | 2 by 0.3 um | 4 by 0.6 um | four times the area |
| MPDL1, MNDL2 (reset chain) | L = 1.5 um | L = 0.15 um | reset falls within 1 ns of ref_clk, so the window is 9.06 ns on the extraction (9.64 ns on the schematic) |

The rise of reset still goes through the long MNDL1 and MPDL2, and reset rises 2.95 ns after ref_clk on the extraction (3.39 ns before) and 1.05 ns after it on the schematic. On sample 1's own draws (the old extraction with these sizes written into it) the sizes alone gave 1.79 % and the early window with them 1.04 %. Sample 8 went from 3.45 % to 1.85 %.

With less offset in the comparator, a coupling came out that the old comparator's systematic threshold (-6 mV, -15 mV at 0.4 V) had hidden. dummy's tracks ran beside the comparator clock's in the channels below and above row 3, with 12 fF between them, and the clock's falling edge dipped dummy by about 8 mV. dummy was still recovering while the window was open, so the replica balanced with a net current. With the new loads alone, a DC operating point at the settled trim gave 98.36 uA of replica source against 97.76 uA of sink at 0.7 V, and the main pump 0.72 % of mismatch there. The nominal pump went to 0.67 % at tt on the drawn layout with every change above (attempt 1 below), and a copy of the old extraction with the new sizes and those 12 fF tied to vss gave 0.41 %.

The layout script now keeps the comparator's signal nets (sense, dummy, the preamplifier's outputs and the StrongARM's internal nodes) one empty track height away from the timing nets (the comparator clock and its inverse, reset, reset_b and ref_clk). With sense and dummy alone in that rule (attempt 2), one preamplifier output moved beside the clock and took 2.2 fF against 0.45 fF on the other, and the StrongARM read that as a threshold of -16 mV at 0.7 V. With the preamplifier's outputs added (attempt 3), the StrongARM's outputs took 2.27 fF and 0.26 fF from the clock, and ff_cold gave 0.60 % at 0.4 V against 0.43 % before. With every signal node of the comparator in the rule, the couplings to the clock are 0.52 and 0.42 fF on the preamplifier's outputs, 0.37 and 0.31 fF on the StrongARM's outputs, 4.2 fF on dummy and 0.39 fF on sense, and attempt 4 is kept.

On the kept layout 10 mV in series with the preamplifier's sense inputs moves the trimmed mismatch by 0.52 % at 0.4 V and 0.42 % at 0.7 V (mean of both signs, pump bench deck at tt on a copy of the extraction), against 0.68 % and 0.5 % before. The schematic gives 0.35 % and 0.23 % in the same test. The longer window took about a quarter off the sensitivity, and most of the improvement comes from the smaller offset.

## Attempts

Each corner is `signoff sim signoff/cp.toml pump --corner C -j 1` and the ten samples are `signoff sim signoff/rawtide.toml pump --corner tt -j 4` (or -j 3), all extracted, on 2026-12-21. DRC and LVS passed on every layout.

| Layout | tt | ss_hot | ff_cold | Ten samples at tt |
|---|---|---|---|---|
| before | 0.45 % | 0.53 % | 0.43 % | 0.52 % to 4.41 %, two above 2 % |
| 1: comparator sizes and early window | 0.67 % | 0.44 % | 0.79 % | not run |
| 2: and sense and dummy clear of the timing tracks | 1.50 % | 1.58 % | 1.59 % | not run |
| 3: and the preamplifier's outputs | 0.41 % | 0.52 % | 0.60 % | 0.11 % to 1.38 % |
| 4: and the StrongARM's internal nodes (kept) | 0.15 % | 0.21 % | 0.26 % | 0.12 % to 0.97 % |

Note that the extraction numbers its devices differently on each layout, so a given sample does not draw the same mismatch on two layouts. The sample-by-sample comparison above (samples 1 and 8) was made on the old layout's draws. On the kept layout every sample settles, the worst is sample 10 (0.97 % at 0.4 V), and the schematic gives 0.20 %, 0.44 % and 0.23 % at the three corners.
