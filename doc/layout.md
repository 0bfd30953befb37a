# Charge pump layout

The pump (cell cp) is the one drawn block of rawtide-synth. It holds the main pump, its replica, the sensing capacitor, the clocked comparator, the trim integrator with its mismatch-current mirror, the OTA that holds dummy at vctrl, and the pump's own bias diodes. `make layout` runs layout/cp.py, which starts Magic twice. The first run generates one copy of each distinct device with the kit's generators, and the script reads from its GDS where the contact columns, gate contacts and guard ring of each device lie. The second run places every device of the schematic with the same generators, paints the wiring and writes build/layout/cp.gds. Neither the GDS nor the .mag files are committed.

The cell is 271.8 um wide and 150.7 um tall (cp.area_um2 = 40950 um2). The plot below is drawn from the layout itself (build/layout/cp.gds) by `make layout-plot`, on 2026-12-21.

![cp as drawn](plots/cp_layout.png)

## Floorplan

Devices sit in five rows, with channels of metal2 tracks between them and the MIM capacitors along the top.

| Row | Contents | Why there |
|---|---|---|
| 0 (bottom) | sink array: dummy, main trim device, main half, replica half, replica half, main half, replica trim device, dummy | the sinks of main and replica interleaved in one row |
| 1 | replica source switch XMSW, main switches XMSDUM and XMSOUT, source array (dummy, main, replica, replica, main, dummy), bias pfets XMB5, XMB1, XMB2, the OTA's pfets | the switches sit at the end of the array they steer, and the whole row shares one n-well |
| 2 | replica sink switch XMKW, main switches XMKDUM and XMKOUT, the OTA's nfets, its output sink XMNO in two halves of 21 fingers | low-impedance nets only, so the long OTA sink costs nothing |
| 3 | the comparator in its own p-tap guard ring: clock buffers, reset delay chain, replica reset switches XMRP and XMRN, preamplifier, StrongARM, output inverters and NOR latch | n and p side by side, in signal order, so each stage's output meets the next stage's gates within a few um |
| 4 | the main pump's gate drivers (enable inverter, NAND and NOR gates), bias diodes XMB3 and XMB4, trim integrator | the trim switches sit between their own current sources and above the latch that drives them |
| top | MIM: XCSENSE, XCDUM, XCBN, XCBP, XCINT1, XCINT2, XCC | over the channels, clear of the metal3 spines |

The main and replica sources (XMSRC, W = 92 um, L = 4 um, 10 fingers) are each drawn as two halves of five fingers, and the sinks (XMSNK, W = 44.2 um, L = 4.2 um, 26 fingers) as two halves of 13. Each array runs main, replica, replica, main (A B B A), so both devices have their centroid at the array's centre and a linear gradient along the row cancels. A one-finger dummy of the same finger closes each end, with every terminal on its rail. The trim devices (XMTRIM, L = 4 um) sit just inside the sink dummies, one each side. Every unit keeps the generator's own guard ring, so neighbouring units stand about 1.5 um apart and the dummies see the same spacing as the inner units rather than continuous poly.

Each pfet row, and each run of neighbouring pfets in the mixed rows, shares one n-well, because separate wells need 1.27 um between them. The comparator row has a p-tap ring 0.8 um outside its devices on top of their own rings. It is tied to vss near its top left corner and is meant to collect the substrate current of the StrongARM's edges before it reaches the pump rows and the replica's sensing node. The extraction has no substrate network, so no run shows what the ring saves.

## Wiring

Every device is generated with its gate contacts at the bottom. Its source and drain columns run straight up on metal1 into the channel above the row, its gates are joined on metal1 and dropped into the channel below, and its guard ring is tied by a stub from the ring's top left corner up to its rail. Each channel therefore has two parts. The upper part holds the gate nets of the row above, and the lower part holds the drains, sources and rails of the row below. Columns coming up and gate drops coming down never meet on metal1.

A net runs along a channel on a metal2 track that spans only its own terminals. Tracks share a height when their spans leave at least 1 um between them. In the part of a channel above a row, the sensing node and the trim node take the lowest free height, next to the rings of the row below, so their own columns cross no other net's track on the way up. A net that appears in more than one channel part gets one vertical metal3 spine, placed near the middle of its terminals and moved to the next free place if another spine over the same channels would come within 1 um. The trim node keeps other spines 3 um away, because a 1.8 V edge on a neighbouring spine moved the trim node by 2 mV, more than two of its steps. The sensing node keeps them 6 um away, because reset falls as the sensing window opens and its spine at 4 um added about 0.3 fF to sense (failure note "Pump layout: the sensing node picked up the comparator's timing edges"). The comparator's signal nets (sense, dummy, the preamplifier's outputs and the StrongARM's internal nodes) never take a track height next to an overlapping track of a timing net (the comparator clock and its inverse, reset, reset_b and ref_clk), so an empty height or another net's track always lies between them. Without that rule dummy had 12 fF to the comparator clock, and each pair of comparator nodes picked up unequal kicks from it, which the comparator reads as an offset (failure note "Pump: the comparator's offset at low vctrl took two mismatch samples past 2 %"). The MIM bottom plates come down to their tracks on metal3, and each top plate leaves on metal4 to a metal3 pad 2 um from its plate and comes down from there, since capm.11 needs 1.34 um between a plate and any other metal3.

Each port and each inner net that the benches probe is labelled on its metal3 spine, at the spine's lowest track, so the extraction keeps its name. A level above reaches a port by a via3 onto that spine.

| Net | Kind | Spine x (um) | Label y (um) |
|---|---|---|---|
| up, upb, dn, dnb | port | 11, 29, 52, 40 | 100.3 |
| pump_enable | port | 16 | 99.5 |
| ref_clk | port | 4 | 72.2 |
| ibias | port | 143 | 13.3 |
| vctrl | port | 27 | 14.1 |
| vdd, vss | port | 114, 90 | 14.9, 0.2 |
| trim, vbp, vbn, dummy, sense | probed | 185, 125, 87, 144, 46 | 1.0, 15.7, 1.8, 14.9, 37.8 |
| reset, reset_b, decision, decision_b | probed | 38, 34, 173, 178 | 73.8, 73.0, 73.0, 72.2 |

The spine positions follow from the placement, so they move when the rows change. build/layout/cp.tcl, which the script writes, lists every label with its box.

## Sign-off

signoff/cp.toml includes the locked signoff/cp.limits.toml and adds the cell, its layout and the pump bench. The checks below come from `signoff run signoff/cp.toml --only drc,lvs,pex` on 2026-12-21, on the layout described here. The planted faults come from `signoff run signoff/cp.toml --only faults -j 3` on the same day (407 CPU-s), on the layout before the comparator change of that day, and have not been run on this one.

| Check | Result | Time |
|---|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no violation | 9 s |
| lvs (Magic extraction, netgen) | 121 devices and 10 ports match, with parallel fingers merged and the dummies dropped | 3 s |
| pex | build/signoff/cp/netlists/cp.spice, cp.wiring_fF = 2457 | 3 s |

### The netlist the benches simulate

Every bench of both configurations simulates build/layout/cp.spice, which `make layout` writes with layout/cp_extract.py (the `extracted` key in signoff/cp.toml and signoff/rawtide.toml). The script runs Magic's flat extraction with every coupling capacitor, as signoff's own does, and then merges each set of parallel fingers into one device with the summed width and junctions and the finger count as nf, which is how the schematic states its devices. It writes the coupling capacitors sorted by their two nets and renumbered, because Magic lists them in a different order at each extraction and ngspice's results follow the order (failure note "Pump: the extraction's capacitor order made two builds of one layout simulate differently"). signoff's lvs and pex check that netlist against the schematic and against Magic's capacitance. Magic's own netlist has 262 transistors, one per finger, and runs the pump bench about 2.5 times slower (failure note "Pump: the finger-by-finger extraction tripled the pump bench's time").

The two forms gave the same pump at the corners on the layout before the comparator change (0.449 % trimmed at tt in both), but not the same mismatch draws, since the kit draws once per device. The ten-sample run on the finger-by-finger form of that layout gave 0.34 % to 1.97 % (pump bench, tt, 2026-12-21, a configuration without the `extracted` key), against 0.52 % to 4.41 % on its merged form. Neither comparison has been repeated on the present layout.

Magic extracts capacitance only (parasitics = "c"). Of the 2457 fF, capacitors with one end on vss make about 1650 fF and those on vdd about 950 fF. The nets that the trim loop depends on carry the following, counted as the sum of the extracted capacitors on each net.

| Net | Extracted wiring | What the schematic assumed |
|---|---|---|
| sense | 52 fF, of which 0.37 fF to reset and 0.39 fF to the comparator clock | 5 fF |
| trim | 167 fF | 20 fF (beside 2 pF of MIM) |
| dummy | 287 fF, of which 4.2 fF to the comparator clock | 20 fF (the OTA's output) |
| reset, reset_b | 9.6 fF, 11.4 fF | 10 fF each |
| delay1, delay2 of the reset chain | 9.0 fF, 10.1 fF | none |
| charge_p, charge_n of the integrator | 4.5 fF, 4.6 fF | none |
| pre_n, pre_p of the preamplifier | 24.3 fF, 22.6 fF, of which 0.42 and 0.52 fF to the comparator clock | none |
| out_p, out_n of the StrongARM | 17.9 fF, 19.0 fF, of which 0.37 and 0.31 fF to the comparator clock | none |
| decision, decision_b | 15.5 fF, 19.1 fF | 5 fF each |

## Mismatch on the extraction

The pump bench (benches/pump.sp) was run on the extraction with `signoff sim signoff/cp.toml pump --corner CORNER --out build/signoff/CORNER -j 1` on 2026-12-21. The schematic figures come from the same command with `--schematic` on the same day. The schematic no longer carries its estimated wire loads.

| Corner | Trimmed, schematic | Trimmed, extracted | Untrimmed, extracted | Trim settled after, extracted | CPU, extracted (`/usr/bin/time`) |
|---|---|---|---|---|---|
| tt | 0.20 % | 0.15 % | 2.33 % | 0.47 us | 61 s |
| ss_hot | 0.44 % | 0.21 % | 4.32 % | 1.15 us | 65 s |
| ff_cold | 0.23 % | 0.26 % | 2.17 % | 0.31 us | 68 s |

The trim loop holds the replica where sense, at the rising edge of ref_clk, has come back to the comparator's threshold. Any offset of the comparator therefore becomes a net replica current of about the offset times the sensing node's capacitance over the window. On this layout the window is 9.06 ns (reset falls within 1 ns of ref_clk), and 10 mV in series with the preamplifier's sense inputs moves the trimmed mismatch by 0.52 % at vctrl = 0.4 V and 0.42 % at 0.7 V, the mean of both signs (pump bench deck at tt on a copy of the extracted netlist). The schematic gives 0.35 % and 0.23 % in the same test. The preamplifier's gain of 2.4 at 0.4 V (3.7 to 3.8 at the other points, schematic at tt) keeps the folding mirrors, the diode loads and the StrongARM from adding much to the offset of its input pairs.

Before the comparator change of 2026-12-21 the same runs gave 0.45 %, 0.53 % and 0.43 % trimmed at tt, ss_hot and ff_cold, with a window of 6.35 ns and a preamplifier gain of 1.36 at 0.4 V. Its comparator held a systematic threshold of -6 mV (-15 mV at 0.4 V), which hid a replica offset of opposite sign, and a random offset of 49 mV at 0.4 V in mismatch sample 1 (failure note "Pump: the comparator's offset at low vctrl took two mismatch samples past 2 %"). The layout before the sense and trim track rules gave 1.16 %, 1.39 % and 0.62 % (failure note "Pump layout: the sensing node picked up the comparator's timing edges").

The ten-sample mismatch run at tt (`signoff sim signoff/rawtide.toml pump --corner tt --out build/signoff/mc_tt -j 4`, row pump_mismatch_mc, 2026-12-21, 627 CPU-s in all) meets the row. Every sample settled, and the trimmed mismatch ran from 0.12 % to 0.97 % (mean 0.46 %), worst in sample 10 at vctrl = 0.4 V. On the layout before the comparator change the same command gave 0.52 % to 4.41 % (mean 1.62 %, 766 CPU-s), with samples 1 and 8 above 2 %. Note that the runs on different layouts do not draw the same mismatch for a given sample, because the extraction numbers its devices in a different order.

A layout with shared tap rings around the arrays was also tried and left the trim unsettled at ff_cold (failure note "Pump layout: shared rings on the arrays left the trim unsettled at ff_cold").

## Planted faults

| Fault | What it does | Result |
|---|---|---|
| tests/faults/cp_replica_sink_on_main.patch | the second replica half of the sink array is wired to the main pump's sink node | caught by lvs, which finds the main sink at W = 66.3 um and the replica's at 22.1 um, and again by lvs on a patched copy of the present layout |
| tests/faults/cp_comparator_inputs_swapped.patch | sense and dummy exchanged at the comparator, in the schematic and in the layout script alike, so lvs still matches | caught by cp_mismatch, 22.1 % to 43.5 % at the three corners (worst at ff_cold). In the CI run on 8ee102e (present layout, extracted) it gave 7.7 % to 13.1 % at the three corners, worst at ff_cold. |

Under the comparator fault the trim loop has positive feedback and the trim runs away (at tt from 1.03 V at the first trimmed hold to 1.29 V at the last). The pump bench still reports the mismatch of the holds, which is far above the specification's 2 %.
