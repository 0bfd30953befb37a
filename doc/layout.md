# Charge pump layout

The pump (cell cp) is the one drawn block of rawtide-synth. It holds the main pump, its replica, the sensing capacitor, the clocked comparator, the trim integrator with its mismatch-current mirror, the OTA that holds dummy at vctrl, and the pump's own bias diodes. `make layout` runs layout/cp.py, which starts Magic twice. The first run generates one copy of each distinct device with the kit's generators, and the script reads from its GDS where the contact columns, gate contacts and guard ring of each device lie. The second run places every device of the schematic with the same generators, paints the wiring and writes build/layout/cp.gds. Neither the GDS nor the .mag files are committed.

The cell is 272 um wide and 151 um tall (cp.area_um2 = 41168 um2). The plot below is drawn from the layout itself (build/layout/cp.gds) by `make layout-plot`, on 2026-12-21.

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

A net runs along a channel on a metal2 track that spans only its own terminals. Tracks share a height when their spans leave at least 1 um between them. A net that appears in more than one channel part gets one vertical metal3 spine, placed near the middle of its terminals and moved to the next free place if another spine over the same channels would come within 1 um. The sensing node and the trim node keep other spines 3 um away, because a 1.8 V edge on a neighbouring spine moved the trim node by 2 mV, more than two of its steps. The MIM bottom plates come down to their tracks on metal3, and each top plate leaves on metal4 to a metal3 pad 2 um from its plate and comes down from there, since capm.11 needs 1.34 um between a plate and any other metal3.

Each port and each inner net that the benches probe is labelled on its metal3 spine, at the spine's lowest track, so the extraction keeps its name. A level above reaches a port by a via3 onto that spine.

| Net | Kind | Spine x (um) | Label y (um) |
|---|---|---|---|
| up, upb, dn, dnb | port | 11, 29, 48, 41 | 101.1 |
| pump_enable | port | 16 | 100.3 |
| ref_clk | port | 4 | 73.0 |
| ibias | port | 143 | 13.3 |
| vctrl | port | 27 | 16.5 |
| vdd, vss | port | 111, 92 | 14.9, 0.2 |
| trim, vbp, vbn, dummy, sense | probed | 185, 125, 87, 144, 44 | 1.0, 15.7, 1.8, 14.1, 40.2 |
| reset, reset_b, decision, decision_b | probed | 40, 37, 167, 173 | 74.6, 73.8, 73.8, 73.0 |

The spine positions follow from the placement, so they move when the rows change. build/layout/cp.tcl, which the script writes, lists every label with its box.

## Sign-off

signoff/cp.toml includes the locked signoff/cp.limits.toml and adds the cell, its layout and the pump bench. The results below come from `signoff run signoff/cp.toml -j 1` on 2026-12-21 (1068 CPU-s in all, faults included), on the layout described here.

| Check | Result | Time |
|---|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no violation | 16 s alone |
| lvs (Magic extraction, netgen) | 121 devices and 10 ports match, with parallel fingers merged and the dummies dropped | 5 s |
| pex | build/signoff/cp/netlists/cp.spice, cp.wiring_fF = 2420 | 5 s |
| spec: cp_mismatch at tt, ss_hot and ff_cold | met, worst 1.31 % at ss_hot | 193 to 199 CPU-s a corner |
| faults | the layout fault is caught, the comparator fault is not (see below) | about 570 CPU-s |

Magic extracts capacitance only (parasitics = "c"). Of the 2420 fF, capacitors with one end on vss make about 1640 fF and those on vdd about 1000 fF. The nets that the trim loop depends on carry the following.

| Net | Extracted wiring | What the schematic assumed |
|---|---|---|
| sense | 55 fF | 5 fF |
| trim | 168 fF | 20 fF (beside 2 pF of MIM) |
| dummy | 330 fF | 20 fF (the OTA's output) |
| reset, reset_b | 10 fF, 12 fF | 10 fF each |
| delay1, delay2 of the reset chain | 10 fF, 9 fF | none |
| charge_p, charge_n of the integrator | 4 fF, 5 fF | none |
| decision, decision_b | 14 fF, 22 fF | 5 fF each |

## Mismatch on the extraction

The pump bench (benches/pump.sp) was run on the extraction with `signoff sim signoff/cp.toml pump --corner CORNER` and on the schematic with the same command and `--schematic`, on 2026-12-21. The extracted figures equal those of the whole run above. The schematic no longer carries its estimated wire loads, and a schematic run takes about 65 CPU-s a corner.

| Corner | Trimmed, schematic | Trimmed, extracted | Untrimmed, schematic | Untrimmed, extracted | Trim settled after, extracted | CPU, extracted |
|---|---|---|---|---|---|---|
| tt | 0.32 % | 1.06 % | 2.29 % | 2.33 % | 0.21 us | 193 s |
| ss_hot | 0.43 % | 1.31 % | 4.33 % | 4.29 % | 1.21 us | 193 s |
| ff_cold | 0.23 % | 0.58 % | 2.11 % | 2.16 % | 0.27 us | 199 s |

The untrimmed figures agree within 0.1 %, because wiring capacitance does not change the DC currents. The trimmed figures move by up to a percentage point, and dn ends below up at every trimmed point. The trim balances the replica, so anything that shifts the replica's balance point moves the main pump's residual too. We see three effects of the wiring that can do that, and we have not separated their shares. The reset chain is slower with its extra 10 fF a node, so the sensing window is shorter and a fixed charge kick from the reset switches needs a larger current to cancel it. The sensing node carries 50 fF more than the schematic assumed, which lowers the signal for a given mismatch against the comparator's own offset. The comparator's differential nets are not exactly balanced either (pre_n 23.9 fF against pre_p 21.5 fF, out_p 20.9 fF against out_n 18.3 fF). At ss_hot the trim takes 1.21 us of the 1.59 us that the bench allows before the first trimmed hold. It still steps by a few millivolts whenever the integrator's switches change over, from the charge on their 4 to 5 fF source nodes, against a dither step of about 0.75 mV.

Ten fixed-seed mismatch samples at tt on the same extraction (a scratch configuration with cp_mismatch and samples = 10, run by `signoff sim` on 2026-12-21, 1776 CPU-s in all) all settled, with trimmed mismatch from 0.26 % to 1.24 % (sample 8) and untrimmed from 1.98 % to 3.07 %. signoff/cp.toml has no mismatch row, because the locked limits of the drawn pump carry none.

A layout with shared tap rings around the arrays was also tried and left the trim unsettled at ff_cold (failure note "Pump layout: shared rings on the arrays left the trim unsettled at ff_cold").

## Planted faults

| Fault | What it does | Result |
|---|---|---|
| tests/faults/cp_replica_sink_on_main.patch | the second replica half of the sink array is wired to the main pump's sink node | caught by lvs, which finds the main sink at W = 66.3 um and the replica's at 22.1 um |
| tests/faults/cp_comparator_inputs_swapped.patch | sense and dummy exchanged at the comparator, in the schematic and in the layout script alike, so lvs still matches | not caught |

Under the comparator fault the trim loop has positive feedback and the trim falls all through the run at every corner (at tt from 0.92 V at the first trimmed point to 0.56 V at the end). The pump bench's post script prints no mismatch_pct when the trim has not settled before the first trimmed hold, so cp_mismatch gives no value, and signoff does not count a missing value as a catch. The fault stays in signoff/cp.toml as a listed miss (signoff/pending) until the post prints the mismatch of an unsettled trim as well.
