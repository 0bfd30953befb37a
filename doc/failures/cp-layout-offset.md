# Pump layout: the sensing node picked up the comparator's timing edges

On the extraction the trimmed mismatch was 1.16 % at tt, 1.39 % at ss_hot and 0.62 % at ff_cold, against 0.28 to 0.45 % on the schematic, and dn sat below up at every trimmed point. The untrimmed figures agreed with the schematic's, so the currents were right and something moved the replica's balance point.

We looked for the coupling by running the pump bench at tt on copies of the extraction in which the capacitors between sense and one group of nets were tied to vss instead. sense then keeps its total capacitance and loses only the kicks from that group.

| sense's coupling to these nets tied to vss | Capacitance | Trimmed mismatch, tt |
|---|---|---|
| main pump's drain, gate and switch nets | 11 fF | 1.17 % |
| replica's drain nodes and dummy | 13 fF | 1.18 % |
| comparator's preamplifier nodes | 1.5 fF | 1.17 % |
| OTA, bias and supply nets | 6.2 fF | 1.15 % |
| reset and reset_b | 1.1 fF | 0.91 % |
| reset, reset_b, both comparator clocks and ref_clk | 1.9 fF | 0.71 % |
| every net but vss | 34 fF | 0.71 % |

The main pump's drains couple 7 fF to sense but move only around the up and dn pulses, while reset is high and sense is tied to dummy. The nets that matter are the ones that switch at the edges of the sensing window. reset falls as the window opens, so the charge it puts on sense through 0.95 fF stays there until the decision, and the trim moves the replica by that charge over the window. The same test on the trim node's couplings gave 1.07 %, and tying dummy's 11.6 fF to the comparator clock to vss changed nothing (0.46 % against 0.45 % on the final layout).

In the old layout the reset spine ran 4 um from the sense spine across the comparator row. sense's tracks in the channels above rows 1 to 3 sat above other nets' tracks, so its own columns crossed them, the comparator clock's among them. Two rules of the layout script now keep sense clear. sense keeps other spines 6 um away (the trim node stays at 3 um), and in each channel above a row the sense and trim tracks take the lowest free height, next to the rings of the row below. The spacing alone made the offset worse and the track rule alone brought it to 0.82 %. Together they gave 0.45 %, and that layout is kept.

| Layout (pump bench, tt, extracted, 2026-12-21) | Trimmed mismatch |
|---|---|
| before | 1.16 % |
| sense spine 6 um from other spines | 1.35 % |
| sense and trim tracks at the lowest height | 0.82 % |
| both | 0.45 % |
| both, with XMRN placed before XMRP | 0.65 % |
| empty track heights beside the sense and trim tracks, spines at 3 um | 1.32 % |

With both rules sense couples 0.61 fF to reset and 0.79 fF to the comparator clock, not much less than before, and 36 fF to vss and vdd against 24 fF. Tying those remaining couplings to vss on the final layout raises the figure to 0.65 %, so what is left of them now partly cancels another offset of opposite sign. The layout change is measured, but how it splits between the timing nets and the rest of sense's surroundings is not. Two layouts with empty heights beside the quiet tracks and 6 um spines made the pump bench run for more than 4 CPU-minutes at tt, and we stopped them.

On the final layout the trimmed mismatch is 0.45 % at tt, 0.53 % at ss_hot and 0.43 % at ff_cold (pump bench, extracted, 2026-12-21). The ten-sample mismatch run at tt still misses, with two samples above 2 % (see "Charge pump layout", section Mismatch on the extraction).
