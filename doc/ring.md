# Ring oscillator

The ring (cell vco) is three plain inverters on an internal supply node, vring, which is fed a current rather than a voltage. A current-fed ring settles at the vring where its inverters draw exactly that current, so its frequency is set by the current and the node capacitance, and the supply pin does not enter. We feed it two currents: a fixed share from a bandgap-type reference inside the cell, whose temperature slope cancels the ring's own, and a control share from vtune through a flipped-follower V-to-I. Both are referred to res_high_po, so the gain as a share of frequency (Kvco/f) does not follow the resistor corner. The fixed share's gate is low-passed at about 1.4 kHz, far below the loop's 1 MHz, because the ring's frequency follows its current and the loop cannot correct noise on that current above its bandwidth. Each ring node carries a fixed MIM and 15 graded band MIMs, and an AC-coupled restorer brings ring3 to full-swing CMOS at vco_out.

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

- The fixed share (MPFIX, 44 units of the reference branch, about 620 uA at tt with band 8 at 0.85 V) copies, through the gate filter, the branch current of a Banba reference: two pnp branches (1 and 8 units) whose voltages an error amplifier holds equal, with 12.7 kOhm for the PTAT part and 72 kOhm for the CTAT part. The branch current is 14.2 uA at tt and falls by 14 % from -40 to 100 C (11.5 to 14 % at the three processes, operating point).
- The control share (MPCTL, 60 uA at tt and 0.85 V) copies the current of RC (7.4 kOhm), across which a flipped follower puts vtune less one Vgs.

By the sizes, a ring node carries about 195 fF at band 15 and twice that at band 0. The fixed MIM (5.5 um square, 64 fF) is a third of it at band 15, and the MIMs together are two thirds at band 0. The rest is the inverters' gates and junctions, the 12 fF wire estimate and the off band switches.

Both currents go as one over the sheet resistance of res_high_po, so the gain Kvco/f, which is the control share's slope over the total current, does not move with the resistor corner. It comes out at 14.7 to 15.8 %/V at the three corners, about 139 MHz/V at 912.5 MHz at tt.

At a fixed current a ring with these devices speeds up by about 5 % from -40 to 100 C, alike at the three processes (a test ring at 700 uA; with low-Vt pfets it slowed down by 7 to 9 % and varied more with the process, see the failure note on that). The copies do not follow the branch current exactly: vring falls from 1.18 to 1.01 V over the range at tt, which gives MPFIX more output current, and the control share grows as the follower's Vgs falls. The R1/R2 mix was set on the whole ring, and what remains at band 8 and 0.85 V is 0.6 % or less from -40 to 100 C (the table under Drift and band hold).

Supply rejection comes from the current feed. The inverters' nfets are low-Vt, which holds vring between 0.96 and 1.24 V over the bands, vtune and the corners' temperature and supply ends, so the pfet copies keep at least 0.47 V at 1.71 V and stay in saturation. The reference has its own error amplifier. The band decoder, the band switches' gates and the restorer are on vdd, but none of them sets the frequency.

## The fixed share's gate filter

The reference's output pg reaches MPFIX's gate (pg_filtered) through eight res_high_po segments, each 0.35 um by 500 um (RFILT1 to RFILT8, 4 MOhm in all at tt), and pg_filtered carries 28 pF of MIM to vdd (CFILT1 to CFILT7, 45 um square each). That puts the pole near 1.4 kHz at tt, and it moves with the resistor corner. The capacitors go to vdd, so the gate follows supply steps and MPFIX's Vgs holds. No DC current flows in the resistor, so the operating point is the one the ring had with its gate on pg. The chain's inner nodes are filter1 to filter7.

The filter trades two noises. Below its pole it passes the reference's noise, and above it the resistor's own thermal noise on the gate falls as sqrt(4kT/R) / (2 pi f C). MPFIX runs at a gm over I of about 5.7 per volt, so every 1 uV/rtHz on its gate is 5.7 ppm/rtHz of relative current. For a given pole a larger C gives less noise, and the resistor's share of the jitter goes as 1/sqrt(R C^2). With 4 MOhm and 28 pF that share is about 2 ps (Noise, below). The resistor is res_high_po and not the denser res_xhigh_po, whose model broke the osc bench and hid its own noise (see that failure note).

### Power-up bypass

The filter's time constant is about 110 us, longer than the 40 us the specification allows for lock from power-up, so two transmission gates in parallel short the resistor chain at power-up, each between pg and pg_filtered:

- The logic's bypass, MNLOGBYP (lvt nfet, gate bypass) and MPLOGBYP (lvt pfet, gate bypass_n, from the inverter MPLOGN and MNLOGN), each 1 um by 0.5 um. The cell's input bypass comes from rawtide_ctrl's ring_bypass through a sky130_fd_sc_hd__buf_2 in rawtide_top (pin d_ring_bypass) and the core's ring_bypass net. Reset sets ring_bypass, so this gate is closed for as long as the supply is up and reset is held, and the logic opens it 164 reference cycles (3.28 us) after reset's release, 5 cycles before the band search's first count ends (Logic notes, The ring's gate-filter bypass). This holds whatever the supply ramp. Wider halves (2 and 4 um) left more charge on pg_filtered when they opened and did not help the first count after a fast ramp (Start-up, below).
- The timer's bypass, MPBYPASS (lvt pfet, gate start_n) and MNBYPASS (lvt nfet, gate bypass_on), also 1 um by 0.5 um, which only adds to the logic's. At power-up CSTART (2 pF of MIM to vdd) lifts the node start with the supply, and MNLEAK, a 1 um by 16 um copy of the sink diode, slowly discharges it. Once start falls below the first inverter's threshold, start_n goes high, bypass_on goes low and the gate opens. After a 1 us ramp that is 4.7 to 17.8 us after reset's release, later than the logic's release, so the filter takes pg once the reference has settled. After a slow ramp the timer has run out before the supply is up, and the logic alone sets the release. The first inverter's pull-up is strong (4 um by 0.15 um) so that start_n stays high, and this gate off, while ngspice steps gmin towards an operating point. With a weak pull-up the divider bench lost its operating point at ff_cold, and so it did when the two inputs were joined in one NOR gate (see those failure notes).

The nfet halves are needed at ss, -40 C and 1.71 V, where pg sits at 0.73 V and a pfet alone left MPFIX's current 20 % low at 40 us (see that failure note). Every bench that holds the vco cell without the logic ties bypass to vss.

### The reference loop

MPFIX's gate used to load pg. Behind the filter it does not, and the reference loop oscillated after a supply ramp (failure note on the reference loop). pg now carries 8 pF of MIM to vdd (CPG1 and CPG2), and the error amplifier's compensation capacitor CC is 1 pF (22 um square) instead of 128 fF. The start-up bench shows at most 0.03 mV of ripple on pg over its last 10 us at the three corners and the three crossings it was run at, after any of its ramps.

## Bands

Band k's capacitor is on while the band code is below k, so band 15 has all 15 off. The MIMs run from 2.04 um square (C15) to 2.89 um (C1), sized in simulation (tt, 0.85 V) for equal steps of 5.2 %, which is 15 steps of 2.13 in frequency. Each sits on a 0.5 um band switch to vss. With 14.7 to 15.8 %/V of gain a band spans 14 to 15 % over 0.4 to 1.3 V, so adjacent bands overlap by 53 % or more at every corner and at both temperature and supply ends.

The range is centred so that both process ends cover 0.8 to 1.0 GHz at both temperature and supply ends: ss at -40 C reaches 1.078 GHz at 1.71 V, and ff at 100 C comes down to 0.764 GHz at 1.89 V.

## Restorer

ring3 drives a 20 fF MIM into an inverter biased at its own threshold by a 100 kOhm res_high_po from its output. Two more inverters make vco_out. The coupling keeps the restorer's vdd out of the ring, and the self-bias centres the swing whatever vring is: vco_out's duty cycle is 47.9 to 49.8 % in bands 0, 8 and 15 at the three corners (osc bench runs).

## Results

From the osc bench (`signoff sim signoff/rawtide.toml osc --corner CORNER`), schematic, 2026-12-21, run on the ring with its 4 MOhm gate filter. Kvco/f is the middle band's at 0.85 V, and the spread is that of every band's own gain between 0.5 and 1.2 V.

| Figure | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_low_ghz (band 0, 0.4 V) | at most 0.8 | 0.543 | 0.405 | 0.756 |
| f_high_ghz (band 15, 1.3 V) | at least 1.0 | 1.331 | 1.057 | 1.721 |
| overlap_min_pct | at least 10 | 63.4 | 60.3 | 64.5 |
| kvco_pct_per_v | | 15.2 | 15.8 | 14.7 |
| gain_flatness_pct (0.5 to 1.2 V) | at most 10 | 3.2 | 3.7 | 3.6 |
| kvco_band_spread_pct | | 5.7 | 6.5 | 4.0 |
| supply_pushing_pct_per_v | at most 5 | 0.72 | 0.03 | 1.38 |
| vco_power_mw | | 1.62 | 1.29 | 2.07 |
| osc bench CPU time (user time of signoff sim) | at most 4 minutes | 2.0 min | 1.9 min | 2.4 min |

Adding the bypass's nfet half, which carries no current at the operating point, moved gain flatness by up to 0.8 points and pushing by up to 0.16 %/V against the runs before it. That is the 0.01 to 0.02 % of frequency that the note under Drift and band hold allows for.

## Drift and band hold

The same bench run at both temperature ends and at 1.71, 1.8 and 1.89 V within each corner's process (`signoff sim signoff/rawtide.toml osc --corner CORNER -j 2 --at temp=-40,100 --at vdd=1.71,1.8,1.89`, schematic, 2026-12-21, with the 4 MOhm gate filter) gives the drift at a fixed band and vtune. Band 8 at 0.85 V, against its value at -40 C and 1.8 V:

| Process | -40 C 1.71 V | -40 C 1.89 V | 100 C 1.71 V | 100 C 1.8 V | 100 C 1.89 V |
|---|---|---|---|---|---|
| tt (0.874 GHz) | -0.21 % | +0.09 % | -0.64 % | -0.59 % | -0.57 % |
| ss (0.675 GHz) | -0.20 % | +0.12 % | -0.55 % | -0.55 % | -0.56 % |
| ff (1.177 GHz) | -0.20 % | +0.04 % | +0.16 % | +0.11 % | +0.02 % |

band_hold itself is the drift bench's figure, which chooses each word's band by the logic's own search at one temperature end and holds it to the other end and both supply ends (Reference path notes, Drift bench). In the CI run of 2026-12-21 on commit 1941ffd it gave 0.197 V at tt, 0.005 V at ss_hot and 0.118 V at ff_cold, schematic. The margin at ss_hot is thin because the top band drifts 2 % from -40 to 100 C at ss, against 0.6 % for band 8 in the table above, and because vpreset, where the search runs, follows the supply.

The crossings that the first cut missed now cover the range: ss at -40 C and 1.71 V tops out at 1.078 GHz, and ff at 100 C and 1.89 V bottoms out at 0.764 GHz. At ss and -40 C the V-to-I compresses at low vtune (the follower's Vgs is highest there), most at 1.71 V, where the gain from 0.5 to 0.675 V is 12 % under that from 0.675 to 0.85 V. Over 0.5 to 1.2 V gain_flatness_pct is at most 4.9 % at tt, 9.6 % at ss (at -40 C and 1.71 V) and 5.1 % at ff across the six conditions. The ring with 3.6 kOhm on MPFIX's gate gives 9.66 % at ss, -40 C and 1.71 V in the same run form, so this is the V-to-I's and not the filter's. Note that a frequency read to 0.02 % moves a 0.175 V segment's gain by about 1 %, so these figures are good to about 1.5 %.

## Noise

The ring's frequency follows its current. Injecting 15 uA into vring and taking it out again moves band 8 at 0.85 V by 0.79 of the relative change in current at all three corners, so any noise current into vring becomes frequency noise, and above the loop's bandwidth the loop does not take it out. benches/ring_noise.sp measures that current noise on the fixture. It first runs the ring and reads vring's mean, then holds vring at that mean and the three ring nodes at the same level, so that the stages draw no current, and runs .noise on the current into the hold from 1 kHz to 100 MHz with the default solver. vtune sits behind the lpf cell's R3 and C3 as in the osc bench. benches/ring_noise.py sorts the devices into groups and turns each group's share into jitter behind a first-order high-pass at 1 MHz that stands for the loop:

    sigma^2 = (k / 2 pi)^2 * integral over 10 kHz to 25 MHz of S_I(f) / I^2 / (f^2 + 1 MHz^2) df

where k is the measured slope (0.79), I the current into vring and S_I its noise density. The ring's frequency cancels. This is our own estimate for sizing. `make ring-noise` runs the noise deck at the three corners, one ngspice at a time. The model bench gives the figure of record, with the loop's own transfer, the ring's stages, the pump and the reference path.

| Group | Devices |
|---|---|
| fixed share | MPFIX, the gate filter RFILT1 to RFILT8, the two bypasses and the timer |
| reference | everything in vco_ref |
| control share | MNFOL, MPFBK, MPCTL, RC, MPFB, the sink MPSK, MNSKD and MNSINK |
| bias cell | the bias cell and MPBIAS, reaching the ring through MPFB and MPSK, whose gates are on ibias |
| filter | the loop filter's R3 at vtune, which the model counts with the filter |

`python3 -m benches.ring_noise --corner CORNER`, band 8 at 0.85 V, schematic, 2026-12-21, estimate in ps rms from 10 kHz to 25 MHz. "Before" is the ring with 3.6 kOhm and 4 pF on MPFIX's gate and the first filter (R3 25.4 kOhm), run at the ring's own commits. The other columns are the runs at commit 2c4f12d with the retuned filter (R3 19.1 kOhm), which moved the filter's row alone. The groups are the model bench's, which the deck takes from it:

| Group | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| fixed share | 6.14 | 2.76 | 7.03 | 2.89 | 5.23 | 2.72 |
| of which the gate filter's resistor | 5.85 | 2.05 | 6.68 | 1.87 | 5.00 | 2.25 |
| of which MPFIX | 1.85 | 1.85 | 2.21 | 2.21 | 1.53 | 1.53 |
| reference | 42.70 | 1.10 | 46.84 | 0.89 | 37.34 | 1.32 |
| control share | 1.32 | 1.32 | 1.68 | 1.68 | 1.02 | 1.02 |
| bias cell | 2.14 | 1.33 | 3.49 | 1.63 | 1.66 | 1.07 |
| filter (R3) | 0.58 | 0.51 | 0.72 | 0.64 | 0.46 | 0.40 |
| all | 43.21 | 3.55 | 47.52 | 3.88 | 37.75 | 3.39 |
| current into vring (uA) | 678 | 678 | 560 | 560 | 828 | 828 |
| CPU time of the deck | | 17 s | | 19 s | | 21 s |

The noise current into vring at tt, in pA/rtHz, from the same runs:

| Group | 100 kHz before | 100 kHz | 1 MHz before | 1 MHz |
|---|---|---|---|---|
| fixed share | 28.7 | 14.5 | 27.9 | 7.8 |
| reference | 274 | 3.4 | 164 | 0.20 |
| control share | 6.5 | 6.5 | 5.5 | 5.5 |
| bias cell | 14.2 | 8.5 | 8.0 | 4.9 |
| filter (R3) | 2.7 | 2.3 | 2.6 | 2.3 |

At ss_hot the control share's noise grows with vtune, while the fixed share's weighs more at low vtune, where the total current is lower. At 0.45 V the estimate is 4.10 ps and at 1.25 V it is 3.68 ps (`--vtune 0.45` and `--vtune 1.25`). These two runs were made with the first filter. The worst point we ran is therefore 4.1 ps, at ss_hot and 0.45 V, which leaves room under the specification's 15 ps for the ring's stages (10 to 12.5 ps in the model on the first cut), the pump and the reference path.

What is left is MPFIX's own noise, the filter resistor and the V-to-I. Before the change part of the bias cell's share came through the reference, whose error amplifier and start-up run from ibias, and the filter now takes that out. The rest comes through MPFB and MPSK, whose gates still sit on ibias. Taking those two gates from pg_filtered would remove most of it, at the cost of a follower current that follows the reference instead of the bias cell.

## For the loop

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at 912.5 MHz (MHz/V) | 139 | 144 | 134 |
| V-to-I lag at 1 MHz, vtune 0.45 / 0.85 / 1.25 V (degrees) | 3.7 / 1.9 / 1.6 | 3.7 / 2.2 / 2.1 | 4.4 / 1.6 / 1.3 |
| vtune input capacitance (pF) | 0.3 | | |

Kvco at 912.5 MHz is the middle band's Kvco/f at 0.85 V from the osc runs under Results, times 912.5 MHz. The gain is about 1.75 times the first cut's 80 MHz/V, so the filter and pump need retuning for it. The V-to-I lag and the input capacitance come from ac runs of the cell with vring held at 1.12 V (schematic, 2026-12-21). Note that the pump's reference current still comes from the beta multiplier, whose current goes as 1/(mu R^2). Icp R1 therefore goes as 1/(mu R) while Kvco/f no longer moves, so the loop gain follows the corner and temperature through the pump alone (the bias bench gives 8.0 uA at tt and -40 C and 11.8 uA at tt and 100 C, both at 1.71 V). Referring Icp to the ring's reference would cancel that, but the reference's branch current is 14.2, 11.6 and 17.6 uA at tt, ss_hot and ff_cold (operating point), a spread of 1.52 against the 1.35 that bias_pump_current allows. The pump's reference is therefore unchanged.

## Start-up

The reference's start-up kicks branch A from ibias until a copy of its mirror lifts the sense node, and the gate filter's two bypasses carry pg onto pg_filtered until the logic's release or the timer's end, whichever is later (Power-up bypass, above). The ring_startup bench (benches/ring_startup.sp, benches/ring_startup_post.py) checks that the ring has its frequency when the band search counts it. Its deck holds the vco, bias and lpf cells, with hold high so that vctrl sits at vpreset, and band 8. The supply ramps from zero in 1 us, 100 us and 1 ms, reset is released as it reaches its value, and ring_bypass follows the supply until the logic's release. The stages are held still, vring comes from a source at its running level (1.1 V at 1.8 V), and the deck measures the drain currents of the ring's two shares, MPFIX and MPCTL. Their sum is compared with the operating point at full supply with both bypasses open. The frequency moves by 0.79 of the current's relative change (Noise, above), so the current's error bounds the frequency's. Each ramp runs to 25 us after the release in steps of at most 100 ns, about 14 CPU-seconds a corner in all.

The rows are ring_startup, the worst error over the first count (the 105th to the 169th reference edge after reset's release) after the 100 us and 1 ms ramps, and ring_startup_search_end, the error 20 us after the release, when the search has ended, after all three ramps. Each is at most 0.1 %. `signoff sim signoff/rawtide.toml ring_startup --corner CORNER` gave, on the schematic at commit 066e3f6 (the crossings with `--at temp=...` and `--at vdd=...`):

| Figure, 1 us / 100 us / 1 ms ramp | tt | ss_hot | ff_cold | ss, -40 C, 1.71 V | ff, 100 C, 1.89 V | ff, 100 C, 1.71 V |
|---|---|---|---|---|---|---|
| worst error over the first count (%) | 0.31 / 0.0052 / 0.0052 | 18.0 / 0.0084 / 0.0082 | 0.12 / 0.0063 / 0.0063 | 5.8 / 0.040 / 0.020 | 0.13 / 0.017 / 0.017 | 0.21 / 0.011 / 0.011 |
| error 20 us after reset's release (%) | 0.012 / 0.0046 / 0.0046 | 0.0018 / 0.0037 / 0.0037 | 0.015 / 0.0053 / 0.0053 | 0.020 / 0.018 / 0.018 | 0.0049 / 0.014 / 0.014 | 0.0019 / 0.0095 / 0.0095 |
| both bypasses open, us after reset's release | 10.2 / 3.28 / 3.28 | 12.0 / 3.28 / 3.28 | 8.0 / 3.28 / 3.28 | 17.8 / 3.28 / 3.28 | 4.8 / 3.28 / 3.28 | 4.7 / 3.28 / 3.28 |

After the 100 us and 1 ms ramps the timer has run out during the ramp, the bypasses open at the logic's release, and the ring is within 0.040 % of its frequency through the first count at every point run. After the 1 us ramp the timer holds its bypass beyond the release, and the ring is within 0.02 % by the search's end. The first count after a 1 us ramp is not met at ss. At ss_hot pg itself comes within 0.4 mV of its final value only at the count's start, 2.1 us after the supply is up, and pg_filtered, which follows it through the bypasses, is then still 35 mV behind; it is within 0.1 mV 1.3 us later. The row takes the 100 us and 1 ms ramps for that reason, and the 1 us figures are printed beside it. What the band search makes of such a count has not been simulated.

The planted fault vco_bypass_input_dropped (tests/faults/) ties off the gates of the logic's bypass, which leaves the timer's bypass alone, and ring_startup then reads 51.0 % at tt (signoff sim on a copy with the patch, commit 066e3f6).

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

In the core the loop's ring starts from the same state. From the operating point its frequency rises by 0.07 % over the next 2 us, as the plates of the off band capacitors settle (band 8 at 0.85 V, ff at 100 C and 1.89 V, transient in the fixture), so the table should hold within 0.2 % for the loop's transistor run without its probes. In the loop bench's runs of 2026-12-21 (Closed loop notes, Figures) the ring started 0.15 % slow at tt and 0.13 % fast at ff_cold, inside that, but 0.38 % slow at ss_hot, where the run still takes one probe.
