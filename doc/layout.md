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

A net runs along a channel on a metal2 track that spans only its own terminals. Tracks share a height when their spans leave at least 1 um between them. In the part of a channel above a row, the sensing node and the trim node take the lowest free height, next to the rings of the row below, so their own columns cross no other net's track on the way up. A net that appears in more than one channel part gets one vertical metal3 spine, placed near the middle of its terminals and moved to the next free place if another spine over the same channels would come within 1 um. The trim node keeps other spines 3 um away, because a 1.8 V edge on a neighbouring spine moved the trim node by 2 mV, more than two of its steps. The sensing node keeps them 6 um away, because reset falls as the sensing window opens and its spine at 4 um added about 0.3 fF to sense (failure note "Pump layout: the sensing node picked up the comparator's timing edges"). The MIM bottom plates come down to their tracks on metal3, and each top plate leaves on metal4 to a metal3 pad 2 um from its plate and comes down from there, since capm.11 needs 1.34 um between a plate and any other metal3.

Each port and each inner net that the benches probe is labelled on its metal3 spine, at the spine's lowest track, so the extraction keeps its name. A level above reaches a port by a via3 onto that spine.

| Net | Kind | Spine x (um) | Label y (um) |
|---|---|---|---|
| up, upb, dn, dnb | port | 11, 29, 52, 40 | 100.3 |
| pump_enable | port | 16 | 99.5 |
| ref_clk | port | 4 | 72.2 |
| ibias | port | 143 | 13.3 |
| vctrl | port | 27 | 14.1 |
| vdd, vss | port | 111, 92 | 14.9, 0.2 |
| trim, vbp, vbn, dummy, sense | probed | 185, 125, 87, 144, 46 | 1.0, 15.7, 1.8, 14.9, 37.8 |
| reset, reset_b, decision, decision_b | probed | 40, 37, 167, 173 | 73.8, 73.0, 73.0, 72.2 |

The spine positions follow from the placement, so they move when the rows change. build/layout/cp.tcl, which the script writes, lists every label with its box.

## Sign-off

signoff/cp.toml includes the locked signoff/cp.limits.toml and adds the cell, its layout and the pump bench. The checks below come from `signoff run signoff/cp.toml --only drc,lvs,pex` on 2026-12-21, on the layout described here. The planted faults come from `signoff run signoff/cp.toml --only faults -j 3` on the same day (407 CPU-s).

| Check | Result | Time |
|---|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no violation | 11 s |
| lvs (Magic extraction, netgen) | 121 devices and 10 ports match, with parallel fingers merged and the dummies dropped | 4 s |
| pex | build/signoff/cp/netlists/cp.spice, cp.wiring_fF = 2450 | 4 s |

### The netlist the benches simulate

Every bench of both configurations simulates build/layout/cp.spice, which `make layout` writes with layout/cp_extract.py (the `extracted` key in signoff/cp.toml and signoff/rawtide.toml). The script runs Magic's flat extraction with every coupling capacitor, as signoff's own does, and then merges each set of parallel fingers into one device with the summed width and junctions and the finger count as nf, which is how the schematic states its devices. signoff's lvs and pex check that netlist against the schematic and against Magic's capacitance. Magic's own netlist has 262 transistors, one per finger, and runs the pump bench about 2.5 times slower (failure note "Pump: the finger-by-finger extraction tripled the pump bench's time").

The two forms give the same pump at the corners (0.449 % trimmed at tt in both), but not the same mismatch draws, since the kit draws once per device. The ten-sample run on the finger-by-finger form of this layout gave 0.34 % to 1.97 % (pump bench, tt, 2026-12-21, a configuration without the `extracted` key), against 0.52 % to 4.41 % on the merged form below.

Magic extracts capacitance only (parasitics = "c"). Of the 2450 fF, capacitors with one end on vss make about 1640 fF and those on vdd about 950 fF. The nets that the trim loop depends on carry the following, counted as the sum of the extracted capacitors on each net.

| Net | Extracted wiring | What the schematic assumed |
|---|---|---|
| sense | 53 fF, of which 0.6 fF to reset and 0.8 fF to the comparator clock | 5 fF |
| trim | 167 fF | 20 fF (beside 2 pF of MIM) |
| dummy | 292 fF | 20 fF (the OTA's output) |
| reset, reset_b | 10 fF, 11 fF | 10 fF each |
| delay1, delay2 of the reset chain | 9 fF, 9 fF | none |
| charge_p, charge_n of the integrator | 4.5 fF, 4.6 fF | none |
| pre_n, pre_p of the preamplifier | 24.8 fF, 21.5 fF | none |
| out_p, out_n of the StrongARM | 18.4 fF, 18.6 fF | none |
| decision, decision_b | 14 fF, 21 fF | 5 fF each |

## Mismatch on the extraction

The pump bench (benches/pump.sp) was run on the extraction with `signoff sim signoff/cp.toml pump --corner CORNER --out build/signoff/cp_CORNER -j 1` on 2026-12-21. The schematic figures come from the same command with `--schematic` on the same day. The schematic no longer carries its estimated wire loads, and a schematic run takes 43 to 53 CPU-s a corner.

| Corner | Trimmed, schematic | Trimmed, extracted | Untrimmed, extracted | Trim settled after, extracted | CPU, extracted (`/usr/bin/time`) |
|---|---|---|---|---|---|
| tt | 0.28 % | 0.45 % | 2.32 % | 0.55 us | 67 s |
| ss_hot | 0.45 % | 0.53 % | 4.30 % | 1.45 us | 66 s |
| ff_cold | 0.34 % | 0.43 % | 2.16 % | 0.33 us | 77 s |

The layout before the sense and trim track rules gave 1.16 %, 1.39 % and 0.62 % at the same corners (tt rerun on 2026-12-21, the other two from the pump bench's earlier runs), with dn below up at every trimmed point. Most of that offset came from nets that switch at the edges of the sensing window, reset and the comparator clock above all (failure note "Pump layout: the sensing node picked up the comparator's timing edges"). At ss_hot the trim now takes 1.45 us of the 2.39 us (120 cycles) that the bench allows before the first trimmed hold, against 1.21 us before.

The ten-sample mismatch run at tt (`signoff sim signoff/rawtide.toml pump --corner tt --out build/signoff/mc_tt -j 3`, row pump_mismatch_mc, 2026-12-21, 799 CPU-s in all) still misses. Every sample settled, and the trimmed mismatch ran from 0.52 % to 4.41 % (mean 1.62 %), with sample 1 (4.41 %) and sample 8 (3.45 %) above 2 %. Both miss at vctrl = 0.4 V, where the trim left dn 4.4 % above up in sample 1 and 3.5 % below it in sample 8. The same run on the layout before the track rules gave 0.28 % to 3.69 % (mean 1.20 %) with three samples above 2 %. Note that the two runs do not draw the same mismatch for a given sample, because the extraction numbers its devices in a different order, so the untrimmed figure of sample 1 is 3.17 % on one layout and 2.35 % on the other. Ten samples do not separate the two layouts' spreads, while the systematic offset that the track rules remove is 0.2 to 0.9 percentage points, depending on the corner. On the extraction the comparator's offset counts for more than on the schematic. A source of 10 mV in series with the preamplifier's sense inputs moved the trimmed mismatch by 0.68 % at vctrl = 0.4 V and by 0.5 % at 0.7 V, either sign (pump bench deck at tt on a copy of the extracted netlist, 2026-12-21), where the schematic's analysis gave 0.24 % for 11 mV (failure note "Pump: 100 um2 was not enough in the mismatch run"). The input pair's own sigma is about 4.5 mV (pfet_01v8_lvt, 6 by 1 um), so the comparator alone can take a sample near the limit, and this is where we would look first for the two outliers.

A layout with shared tap rings around the arrays was also tried and left the trim unsettled at ff_cold (failure note "Pump layout: shared rings on the arrays left the trim unsettled at ff_cold").

## Planted faults

| Fault | What it does | Result |
|---|---|---|
| tests/faults/cp_replica_sink_on_main.patch | the second replica half of the sink array is wired to the main pump's sink node | caught by lvs, which finds the main sink at W = 66.3 um and the replica's at 22.1 um |
| tests/faults/cp_comparator_inputs_swapped.patch | sense and dummy exchanged at the comparator, in the schematic and in the layout script alike, so lvs still matches | caught by cp_mismatch, 22.1 % to 43.5 % at the three corners (worst at ff_cold) |

Under the comparator fault the trim loop has positive feedback and the trim runs away (at tt from 1.03 V at the first trimmed hold to 1.29 V at the last). The pump bench still reports the mismatch of the holds, which is far above the specification's 2 %.
