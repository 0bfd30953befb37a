# Ring oscillator

The ring (cell vco) is three plain inverters on an internal supply node, vring, which is fed a current rather than a voltage. A current-fed ring settles at the vring where its inverters draw exactly that current, so its frequency is set by the current and the node capacitance, and the supply pin does not enter. We feed it two currents: a fixed share from a bandgap-type reference inside the cell, whose temperature slope cancels the ring's own, and a control share from vtune through a flipped-follower V-to-I. Both are referred to res_high_po, so the gain as a share of frequency (Kvco/f) does not follow the resistor corner. Each ring node carries a fixed MIM and 15 graded band MIMs, and an AC-coupled restorer brings ring3 to full-swing CMOS at vco_out.

The first cut's problems were a gain that followed the corner (band gaps at ss_hot), 33 % of drift from -40 to 100 C at a fixed band and vtune, and 62 %/V of supply pushing. The redesign holds a band by its own compensation, with no slow tuning path.

## Ports

The port list is the first cut's.

| Port | Direction | Use |
|---|---|---|
| vtune | in | control voltage, 0.4 to 1.3 V, from the filter's R3 and C3 |
| band0 to band3 | in | band code, higher is faster, decoded into 15 thermometer enables |
| ibias | in | 20 uA drawn by the bias cell; biases the reference's error amplifier, its start-up, the follower and the sink |
| vco_out | out | full-swing clock for the divider's first cell and outbuf |
| vdd, vss | supply | |

## How the frequency is set

The ring draws a current I from vring, and at a fixed current it runs roughly as I^0.75 (exploratory decks, tt). The current has two parts.

- The fixed share (MPFIX, 44 units of the reference branch, about 530 uA at tt) copies the branch current of a Banba reference: two pnp branches (1 and 8 units) whose voltages an error amplifier holds equal, with 12.7 kOhm for the PTAT part and 72 kOhm for the CTAT part. The branch current is 14.2 uA at tt and falls by 14 % from -40 to 100 C (11.5 to 14 % at the three processes, operating point).
- The control share (MPCTL, 56 uA at tt and 0.85 V) copies the current of RC (7.4 kOhm), across which a flipped follower puts vtune less one Vgs.

By the sizes, a ring node carries about 195 fF at band 15 and twice that at band 0. The fixed MIM (5.5 um square, 64 fF) is a third of it at band 15, and the MIMs together are two thirds at band 0. The rest is the inverters' gates and junctions, the 12 fF wire estimate and the off band switches.

Both currents go as one over the sheet resistance of res_high_po, so the gain Kvco/f, which is the control share's slope over the total current, does not move with the resistor corner. It comes out at 14.6 to 15.7 %/V at the three corners, about 139 MHz/V at 912.5 MHz at tt.

At a fixed current a ring with these devices speeds up by about 5 % from -40 to 100 C, alike at the three processes (a test ring at 700 uA; with low-Vt pfets it slowed down by 7 to 9 % and varied more with the process, see the failure note on that). The copies do not follow the branch current exactly: vring falls from 1.18 to 1.01 V over the range at tt, which gives MPFIX more output current, and the control share grows as the follower's Vgs falls. The R1/R2 mix was set on the whole ring, and what remains at band 8 and 0.85 V is 0.6 % or less from -40 to 100 C (the table under Drift and band hold).

Supply rejection comes from the current feed. The inverters' nfets are low-Vt, which holds vring between 0.96 and 1.24 V over the bands, vtune and the corners' temperature and supply ends, so the pfet copies keep at least 0.47 V at 1.71 V and stay in saturation. The reference has its own error amplifier. The band decoder, the band switches' gates and the restorer are on vdd, but none of them sets the frequency.

## Bands

Band k's capacitor is on while the band code is below k, so band 15 has all 15 off. The MIMs run from 2.04 um square (C15) to 2.89 um (C1), sized in simulation (tt, 0.85 V) for equal steps of 5.2 %, which is 15 steps of 2.13 in frequency. Each sits on a 0.5 um band switch to vss. With 14.6 to 15.7 %/V of gain a band spans 14 to 15 % over 0.4 to 1.3 V, so adjacent bands overlap by 53 % or more at every corner and at both temperature and supply ends.

The range is centred so that both process ends cover 0.8 to 1.0 GHz at both temperature and supply ends: ss at -40 C reaches 1.077 GHz at 1.71 V, and ff at 100 C comes down to 0.763 GHz at 1.89 V.

## Restorer

ring3 drives a 20 fF MIM into an inverter biased at its own threshold by a 100 kOhm res_high_po from its output. Two more inverters make vco_out. The coupling keeps the restorer's vdd out of the ring, and the self-bias centres the swing whatever vring is: vco_out's duty cycle is 47.9 to 49.8 % in bands 0, 8 and 15 at the three corners (osc bench runs).

## Results

From the osc bench (`signoff sim signoff/rawtide.toml osc --corner CORNER`), schematic, 2026-12-21. Kvco/f is the middle band's at 0.85 V, and the spread is that of every band's own gain between 0.5 and 1.2 V.

| Figure | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_low_ghz (band 0, 0.4 V) | at most 0.8 | 0.542 | 0.405 | 0.756 |
| f_high_ghz (band 15, 1.3 V) | at least 1.0 | 1.330 | 1.057 | 1.720 |
| overlap_min_pct | at least 10 | 63.4 | 60.4 | 64.8 |
| kvco_pct_per_v | | 15.2 | 15.7 | 14.6 |
| gain_flatness_pct (0.5 to 1.2 V) | at most 10 | 3.5 | 3.6 | 4.1 |
| kvco_band_spread_pct | | 4.8 | 7.1 | 4.1 |
| supply_pushing_pct_per_v | at most 5 | 0.75 | 0.06 | 1.63 |
| vco_power_mw | | 1.62 | 1.28 | 2.07 |
| osc bench CPU time (user time of signoff sim) | at most 4 minutes | 2.2 min | 2.2 min | 2.6 min |

## Drift and band hold

The same bench run at both temperature ends and at 1.71, 1.8 and 1.89 V within each corner's process (`--at temp=-40,100 --at vdd=1.71,1.8,1.89`, schematic, 2026-12-21) gives the drift at a fixed band and vtune. Band 8 at 0.85 V, against its value at -40 C and 1.8 V:

| Process | -40 C 1.71 V | -40 C 1.89 V | 100 C 1.71 V | 100 C 1.8 V | 100 C 1.89 V |
|---|---|---|---|---|---|
| tt (0.873 GHz) | -0.19 % | +0.10 % | -0.63 % | -0.58 % | -0.58 % |
| ss (0.675 GHz) | -0.20 % | +0.08 % | -0.57 % | -0.56 % | -0.54 % |
| ff (1.176 GHz) | -0.17 % | +0.08 % | +0.16 % | +0.11 % | +0.01 % |

From the same tables we worked out band_hold's figure by its rule: for words every 0.5 MHz from 0.8 to 1.0 GHz, the band whose frequency at 0.85 V is nearest the word at one temperature end and 1.8 V, then the lock voltage on that band's measured curve at the other end and at 1.71, 1.8 and 1.89 V, and at the same end at 1.71 and 1.89 V. The least distance from 0.4 and 1.3 V is 0.208 V at tt, 0.113 V at ss and 0.181 V at ff, so every lock voltage stays inside 0.45 to 1.25 V. Choosing at the corner's own supply (1.71 V at ss, 1.89 V at ff) gives 0.106 and 0.194 V. The worst words are one at the top band at ss (0.9635 GHz on band 15, chosen at 100 C, 0.513 V at -40 C and 1.89 V) and one at the bottom band at ff (0.838 GHz on band 0, 1.119 V). This check reads the osc tables. band_hold itself is the drift bench's figure.

The crossings that the first cut missed now cover the range: ss at -40 C and 1.71 V tops out at 1.077 GHz, and ff at 100 C and 1.89 V bottoms out at 0.763 GHz. At ss and -40 C the V-to-I compresses below 0.5 V (the follower's Vgs is highest there), and the gain between 0.4 and 0.5 V drops to about 8 %/V. Over 0.5 to 1.2 V gain_flatness_pct stays at 7.2 % or less at every temperature and supply end. Note that a frequency read to 0.02 % moves a 0.175 V segment's gain by about 1 %, so these figures are good to about 1.5 %.

## For the loop

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at 912.5 MHz (MHz/V) | 139 | 143 | 133 |
| V-to-I lag at 1 MHz, vtune 0.45 / 0.85 / 1.25 V (degrees) | 3.7 / 1.9 / 1.6 | 3.7 / 2.2 / 2.1 | 4.4 / 1.6 / 1.3 |
| vtune input capacitance (pF) | 0.3 | | |

The gain is about 1.75 times the first cut's 80 MHz/V, so the filter and pump need retuning for it. The V-to-I lag and the input capacitance come from ac runs of the cell with vring held at 1.12 V (schematic, 2026-12-21). Note that the pump's reference current still comes from the beta multiplier, whose current goes as 1/(mu R^2). Icp R1 therefore goes as 1/(mu R) while Kvco/f no longer moves, so the loop gain follows the corner and temperature through the pump alone (the bias bench gives 8.0 uA at tt and -40 C and 11.8 uA at tt and 100 C, both at 1.71 V). Referring Icp to the ring's reference would cancel that, but the reference's branch current is 14.2, 11.6 and 17.6 uA at tt, ss_hot and ff_cold (operating point), a spread of 1.52 against the 1.35 that bias_pump_current allows. The pump's reference is therefore unchanged.

## Start-up

From a 1 us supply ramp with the bias cell (transient in the fixture, schematic, 2026-12-21), band 8 at 0.85 V is within 0.01 % of its final frequency 0.5 us after the ramp ends, both at ss, -40 C, 1.71 V and at ff, 100 C, 1.89 V. At the end of the ramp it is 0.9 % and 0.3 % low. The reference's start-up kicks branch A from ibias until a copy of its mirror lifts the sense node.

## The osc bench

benches/ring_fixture.spice holds everything around the ring, so that the osc bench and the drift bench load it alike and as spice/core.spice does. Its node names are kept stable:

| Node or source | What it is |
|---|---|
| vsup, vdd | supply source and node; alter vsup to change the supply |
| vmeter_vco, vdd_vco | the ring's own supply current |
| vtune_source, vctrl | ideal source on the filter's input; vtune is behind the lpf cell's R3 and C3 |
| vselect0 to vselect3 | band bits as 0 or 1; bband0 to bband3 drive band0 to band3 at v(vdd) through 1 kOhm |
| ibias_vco, ibias_cp, vpreset | the bias cell's outputs, the pump's input as a diode |
| vco_out, clk_out | ring output; outbuf into csample (200 fF); div23_tspc dividing by two |
| xvco.ring1 | started low by .ic |

The bench runs five vtune points in every band (0.4, 0.5, 0.85, 1.2 and 1.3 V), 0.675 and 1.025 V in band 8 for the gain segments, and band 8 at 0.85 V at 1.71 and 1.89 V. Each run lets the ring settle for 3.5 ns, after which its frequency is within 0.06 % of the value it holds from 10 to 40 ns, and then measures five periods with a step of a fiftieth of a period. Each band's first run, at 1.3 V, is sized from the band below, and its measured frequency sizes the band's other points. osc_table.txt holds every point (band, vtune_v, frequency_ghz).

In the core the loop's ring starts from the same state. From the operating point its frequency rises by 0.07 % over the next 2 us, as the plates of the off band capacitors settle (band 8 at 0.85 V, ff at 100 C and 1.89 V, transient in the fixture), so the table should hold within 0.2 % for the loop's transistor run without its probes. That run has not been made here.
