# Closed loop

The loop bench (`signoff sim signoff/rawtide.toml loop --corner tt`, command `python3 -m benches.loop`) closes the whole PLL in ngspice at N = 18, F = 0.25, which is 912.5 MHz from 50 MHz. At this word the accumulator runs 0.25, 0.5, 0.75, 0, so without the DTC the detector would see a sawtooth of 0.75 of a ring period (822 ps).

The logic in the deck is rawtide_ctrl, the whole of it, in d_cosim (Icarus). Its p, code, coarse, band, bbtrim, pump_enable, hold and ring_bypass reach the core through the kit's sky130_fd_sc_hd__buf_2 cells of the IP top (spice/top.spice), and ref_clk, div_clk and bb_early come back through the same cells. The deck builds its xtop line from the top's own port list and bridges every d_ pin the top has. The run's log must carry the image's start line, "rawtide_ctrl: Icarus image running", and the bench fails without it.

## From block runs to presets

The loop starts from calibrated codes, and those come from the model. The loop bench calls the model bench's own extraction (`extract_parameters` in benches/model.py, the Model notes, One extraction for two benches) at the corner, in the run's blocks folder, with a scope for this word alone. It then runs the model's own loop (model/discrete.py, with the bit-exact control reference) from power-up to lock and on, and takes its state. No parameter of the model is typed in the bench.

The scope leaves out what the loop does not use. The ring is measured at every band's 0.85 V point for the search and along the one band that 912.5 MHz needs. The pump, filter and divider run at that band's lock voltage. The bbpd runs nominal, since the transistor runs have no mismatch, and there are no noise runs, since they have no noise either, so the model's bbpd sees no jitter. The DTC table is straight between each coarse setting's codes 0 and 127, because the step response is compared in 4-cycle averages. Should the model's search keep a band whose curve was only borrowed from its neighbour, that band is measured too and the model runs again.

After lock the model runs on in blocks of 100 cycles until G moves by a quarter code or less over a block (300 cycles at least, 4000 at most, else the bench fails). At tt G holds from the start. At ss_hot the calibration ends well above the gain the DTC needs and tracking takes some 1600 cycles to bring it down (failure note Loop: presets taken while the model's G was still moving).

| Preset | From the model's locked loop | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band | the band search's choice | 8 | 12 | 3 |
| coarse, G | the calibration's result, G in Q8.8 | 1, 101.50 | 0, 87.31 | 3, 97.50 |
| bbtrim | the offset loop's result | 59 | 68 | 74 |
| vctrl, vtune, C1 node | the filter's state | 0.8013 V | 0.7023 V | 1.0303 V |
| static error | the mean detector error over its last 40 cycles | -5.0 ps | +4.3 ps | +9.6 ps |
| cycles after lock | until G holds | 300 | 1800 | 300 |
| trim voltage | the pump's settled trim in the extraction's pump run at the lock voltage | 0.909 V | 0.927 V | 0.883 V |

The model's static error is the pump's own, because the extraction's leakage parameter carries the pump's measured charge a cycle. At tt the model gave -4.99 ps and the pump run alone -4.98 ps, and the two agree within 0.2 ps at the other corners. The settling run's own static error differs from both by 13 to 17 ps (Figures), so the lead still has work to do.

## Starting the logic in lock

A sequence from power-up takes some 30 us of simulated time, so the logic starts in its tracking state. The bench does this in its own wrapper (benches/behavioural/loop_logic.sv), which instantiates rawtide_ctrl unchanged and takes the presets as parameters. The wrapper forces registers inside rawtide_ctrl and releases them, and a released register keeps its value until the logic next writes it. No switch in the product is involved.

| Register | Forced to | When |
|---|---|---|
| sequencer hold, pump_enable | 0 | from time zero |
| search band, calibration coarse and G, offset loop bbtrim | the presets | from time zero to the end of the reset pulse |
| both reset synchronizers | released | at the end of the reset pulse |
| sequencer state, lock, track, calibrate | LOCKED, 1, 1, 0 | at the end of the reset pulse |
| calibration cal_done, both-signs counts | 1, 0 and 0 | at the end of the reset pulse |
| tracking level's synchronizer | 1 | at the end of the reset pulse |
| offset loop's fast-phase count | 64, so it is in its slow phase | at the end of the reset pulse |
| sequencer pump_enable | 1 | at the fall of the second ref_clk pulse |

rst_n is pulsed low from 1 to 3 ns, since Icarus sees no falling edge of an input that is low from time zero, and the reset clears everything that is not forced. hold is forced low from time zero because the logic's reset sets it, and in a first version the filter's preset switch pulled vctrl 1.6 mV towards vpreset before the loop had started (failure note Loop: the filter's preset switch closed during the logic's reset). After the release, G tracks at the requested word and the offset loop steps bbtrim, as they would in lock.

The settling run's image (benches/behavioural/loop_logic_beh.sv) wraps the same wrapper with the stand-in for the ring and divider, because ngspice runs one Icarus image a deck. An XSPICE oscillator at the ring's frequency over N + F gives grid edges, and the image passes each one on as a divider edge delayed by (1 - a) ring periods, which is where the real divider's edge falls.

## Placing the reference

Every run has the same 52 ns lead-in with the pump off. The reference gives one edge at 30 ns, after the divider's first rising edge (24.5 ns at tt), so that edge takes its DTC code from a divider edge before it. The run then stops, and the control block measures the pair that this edge makes with the next divider edge. In lock the DTC holds the detector error equal on every edge, so a reference moved later by the pair's error less the wanted error, plus whole divider periods, meets a divider edge with the wanted error. The control block moves the reference source (`alter` on its pulse) and resumes. The moved reference's first edge only resets the detector, which the divider's edges in the lead-in have left with dn latched, and the pump is enabled at that edge's fall. Its second edge is the first that the pump acts on.

For example, at tt in the settling run the moved reference started at 68.0 ns, and the first pumped pair came out at -8.6 ps against a wanted -5.0 ps.

## Two runs

The whole transistor loop took 1.5 to 2.4 CPU seconds a simulated nanosecond in the runs of the Figures (1.1 to 1.8 at tt at commit b01e528), so a run that settles from 200 ps would take hours a corner, and the bench uses the specification's two-run form. Each figure says which run made it.

The settling run has stand-ins for the ring, the divider and the output buffer, fitted to the ring's curve at the corner, and transistors for every other block, with the pump's trim loop running throughout. It starts at the model's lock point with the wanted error set to the model's static error, and has three parts:

1. A settling lead of 8 cycles. The run starts at the model's static error, and the lead takes up what the model and the placement still miss. In the model, a start 5 ps off the loop's own static error leaves 0.7 ps of drift across the lock window after 8 cycles of lead, and 2.6 ps with none. An earlier form of the bench needed 16 cycles, because its model carried no pump charge (failure note Loop: the lock window drifted from the model's static error).
2. The lock window of 40 cycles, which gives freq_error_ppm (the divider's frequency over the window's 40 periods against 50 MHz), static_error_ps (the magnitude of the mean of div_out minus ref_dtc), settle_drift_ps (the change of the mean from the window's first 20 cycles to its last 20) and sawtooth_pp_ps.
3. The step window. The reference moves 200 ps later while it is low, and the detector error of the next 40 cycles, less the lock window's mean, is the step response.

The transistor run has every block as transistors. It starts at the model's lock point with the reference 200 ps late and runs ten pumped cycles. It gives cycle_count_errors (divider periods, from the lead-in's reference edge on, whose ring cycles differ from the modulator's ratio), correction_sign_errors (1 if vctrl moves the wrong way for the first pumped error) and power_mw (the mean supply power from the first pumped pair to the last divider edge, output buffer included).

ngspice lowers its truncation tolerance trtol from 7 to 1 for the whole circuit once a deck holds an XSPICE device, which both loop decks do for the logic and its bridges. The transistor run sets it back to 7 (`set xtrtol=7`, and its log says "Override trtol to 7 for xspice 'A' devices"), and its steps are capped at 20 ps, some 55 to a ring period. The settling run keeps trtol 1 and a 100 ps cap, since at 7 its detector edges scattered by some 15 ps (failure note Loop: the settling run's detector edges scattered at trtol 7). The runs behind both choices are in the CPU time notes (Step control of the loop bench).

The divider takes a new ratio with no latency: the p that the logic sets after a div_clk edge governs the period that edge opens (divider bench, and the failure note Divider: ratio latency with div_out at the first mod_out). The modulator's code for the next reference edge uses the accumulator after its add, so divider edge k + 1 comes a periods early and the DTC delays reference edge k + 1 by (1 - a) periods.

## Model agreement

step_error_pct compares the step response with the model's from the same start. The model's response is discrete.phase_step_response at the corner's Parameters, 200 ps from lock after the same number of cycles as the presets, less the model's own static error. Both responses are averaged over blocks of 4 cycles, which takes out the sawtooth's pattern at F = 0.25, and

    step_error_pct = 100 x RMS(transistors - model) / RMS(transistors)

over the 10 averages. A model twice the transistors' response gives 100 %, and one of the wrong sign 200 %.

![Lock window and step at tt, schematic, settling run of the loop bench at tt on 2026-12-21 at commit 5ec8f7f](plots/lock_transient.png)

## The ring against its table

The transistor run measures its ring over 16 periods from 2 ns after the lead-in's reference edge and compares it with the ring curve at the preset vtune. The ring runs some 600 ppm faster at tt once the reference has started, with vtune unchanged, so a measurement before that edge reads low (failure note Loop: the ring measured before the reference ran read 600 ppm slow). Within 0.2 % of the curve the run goes on. Off by more than that, it stops at the end of the lead-in, which has then served as a probe, and starts once more from the vtune that the curve's gain gives, with one correction and no secant. The second start measures its ring in the same way and places the reference with it.

The curve comes from the model bench's extraction, whose ring decks now include the osc bench's fixture (benches/ring_fixture.spice). In the runs below the ring started 0.15 % slow at tt and 0.13 % fast at ff_cold, inside the 0.2 %, so both went on without a probe. At ss_hot it started 0.38 % slow and took one probe, after which it ran within 7 ppm of the curve. We have not found what sets the remaining offset at ss_hot.

## Figures

From `signoff sim signoff/rawtide.toml loop --corner CORNER --out build/signoff/loop_CORNER` on 2026-12-21, schematic, one run at each corner: tt and ff_cold at commit 5ec8f7f (tables of `make characterise` at 2e6a8ae), ss_hot at commit 2e6a8ae with the tables before it. Every row of the bench is met at every corner. The ss_hot run held the detector's idle state by .ic, which the later commit turned into a hint (failure note Loop: the transistor run found no operating point at ff_cold).

| Figure | Run | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Presets from the model: band, coarse, G, bbtrim | model | 9, 1, 101.50, 60 | 14, 0, 85.50, 66 | 2, 3, 97.66, 78 |
| Frequency error over the lock window (ppm), rows lock_typical and lock | settling | 7.80 | 4.61 | 12.40 |
| Static error (ps), row static_phase_error | settling | 9.38 | 17.25 | 5.36 |
| Drift of the mean across the lock window (ps), project row loop_settle_drift | settling | 1.73 | 0.13 | 3.69 |
| Detector error peak to peak in the lock window (ps), project row loop_sawtooth | settling | 15.0 | 11.0 | 15.2 |
| First pumped error, against the model's static error (ps) | settling | -12.1, wanted -5.2 | -2.1, wanted +4.3 | +8.3, wanted +15.4 |
| First error after the step (ps) | settling | -203.3 | -205.4 | -204.9 |
| Step response against the model (%), row model_agreement | settling and model | 1.84 | 4.40 | 6.19 |
| Ring against its curve at the preset vtune (ppm) | transistor | -1475 | -3788, then -7 after one probe | +1330 |
| First pumped error, wanted -200 (ps) | transistor | -198.7 | -199.9 | -199.8 |
| vctrl change from the first pumped pair's charge (mV), project row loop_correction_sign | transistor | -2.64 | -3.17 | -2.08 |
| Count errors, project row loop_cycle_count | transistor | 0 | 0 | 0 |
| Supply power (mW), row power | transistor | 4.65 | 4.04 | 5.44 |
| CPU seconds, whole bench (/usr/bin/time) | | 1621 | 1113 | 1841 |

The settling run holds its lock window within 20 ppm and 40 ps at every corner, and the model follows its step response within 6.2 %. Its static error is not the pump run's: the pump run drives both detector inputs through equal inverters, while in the settling run div_out is the stand-in's bridge output, a 100 ps ramp, and ref_dtc comes from the DTC's sharpener, so the detector sees two different edges. The power rose from 3.9 to 4.65 mW at tt with the redesigned ring, whose fixed current is about 530 uA.

The correction's sign is read from the first pumped pair alone. Over all ten cycles the faster loop answers the step and overshoots, so the net change of vctrl says nothing about the first correction (failure note Loop: the correction's sign was read over all ten cycles).

## What the loop does not cover yet

- The ring in the loop starts 0.38 % off the model's curve at ss_hot, so the transistor run takes one probe there.
- The settling run's static error comes with the stand-in divider's edge at the detector, not the divider's own.
- The swap runs (Loop swap runs, `make loop-swaps`) were made with the bench's form of 2026-12-20 and have not been run with this one.
- The whole loop on transistors has run ten cycles at a time only, and one whole-transistor settling run with the extracted pump belongs to the pump's layout.

## Loop gain: bias cell, filter and detector

The loop gain is Icp R1 Kvco / (2 pi N) near the crossover. The ring holds its gain as a share of frequency (Kvco/f, about 15 %/V, Ring oscillator notes), so Kvco/N is about 15 %/V times 50 MHz at every ratio, and what is left to hold is Icp R1. R1 is res_high_po, so the pump's current is made a reference voltage over a res_high_po of the same kind, and the product follows neither the resistor corner nor the temperature.

### Bias cell

The bias cell keeps its beta multiplier for the ring's 20 uA (ibias_vco), which biases the ring's own reference and V-to-I. Beside it sits a bandgap-type reference of the kind the ring uses: two pnp branches (1 and 8 units) held at equal voltages by an error amplifier, with R2 (59 um, 13.9 kOhm) for the PTAT part and R1A and R1B (522 um each, 121 kOhm) for the CTAT part, all res_high_po 1.41 um wide. The branch current is (Vbe + (R1 / R2) VT ln 8) / R1, and R1 / R2 = 8.8 puts the numerator near 1.2 V with little temperature slope, so the current times any res_high_po holds. The amplifier's tail and the start-up's biases come from the beta multiplier, and the start-up is the ring's (a sense copy of the mirror and a kick into branch A while it is low).

| Output | How it is made | tt |
|---|---|---|
| ibias_cp | one 8 um by 2 um copy of the branch, into a 1:1 nfet mirror | 10.0 uA into the pump's input |
| vpreset | sixteen such copies (160 uA) into 5.4 kOhm of res_high_po | 0.850 V |
| ibias_vco | the beta multiplier, as before | 20.2 uA |

vpreset is a current from the reference times a res_high_po, so it holds over corners, temperature and supply as the pump's current times R1 does. It used to be a divider from the supply (0.808 V at ss_hot, 0.893 V at ff_cold). Its 5.4 kOhm source presets the filter a little faster than the divider's 6 kOhm did. The bias cell now draws 0.40 mW at tt, against 0.17 mW before.

The row bias_pump_current used to hold the pump's reference within 8.5 to 11.5 uA. That current now follows 1 / res_high_po on purpose (8.4 uA at ss_hot, 12.1 uA at ff_cold), so the bench measures a res_high_po of R1's size (1.41 by 36.69 um) in the same run and prints the current referred to that resistor's typical value, ibias_cp_referred_ua = ibias_cp x R / 8.728 kOhm. The row holds it within 9.5 to 10.5 uA, which a resistor of another kind, or a reference with the ring's own R1/R2 mix (whose current falls by about 14 % from -40 to 100 C), would miss.

Bias bench, `signoff sim signoff/rawtide.toml bias --corner CORNER` at 5829535, schematic, and the crossings with `--at temp=-40 --at vdd=1.71,1.89` (ss_hot), `--at temp=100 --at vdd=1.71,1.89` (ff_cold) and `--at temp=-40,100` (tt):

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.71 / 1.89 V | ff, 100 C, 1.71 / 1.89 V | tt, -40 / 100 C |
|---|---|---|---|---|---|---|
| ibias_cp_referred_ua (row bias_pump_current) | 10.00 | 9.88 | 10.08 | 9.88 / 10.02 | 10.06 / 10.15 | 9.99 / 9.98 |
| ibias_cp_ua | 10.00 | 8.39 | 12.06 | 9.00 / 9.12 | 11.23 / 11.32 | 10.28 / 9.58 |
| vpreset_v, and at 1.71 / 1.89 V | 0.850, 0.849 / 0.851 | 0.844, 0.845 at 1.89 V | 0.853, 0.851 at 1.71 V | 0.858 / 0.860 | 0.850 / 0.851 | 0.855 / 0.844 |
| startup_us (row bias_startup, at most 2) | 0.37 | 0.34 | 0.18 | 0.59 / 0.51 | 0.17 / 0.13 | 0.47 / 0.34 |
| bias_power_mw | 0.40 | 0.33 | 0.50 | | | |
| CPU seconds, before (4a089ac) and after | 7.7, 15.8 | 6.4, 14.6 | 7.2, 15.1 | | | |

The referred current spans 9.88 to 10.15 uA over every point run, within 1.5 % of 10 uA, where the beta multiplier's current spanned 2.3 times. vpreset spans 0.844 to 0.860 V and moves by 1 to 2 mV across the supply range. The error amplifier's loop crosses at 1.5 to 2.8 MHz with 66 to 75 degrees of margin (AC runs with the loop broken at MNDRIVE's gate, exploratory, failure note Bias: the pump's reference rang for microseconds after a fast ramp). The bench runs in Gear integration since trap kept the load diodes' gate nodes ringing (failure note Bias: trap integration read the pump's current 2 % off at ss_hot), and the larger cell doubles its CPU time.

### Filter

With Icp R1 held, the bandwidth's spread over corners and ratios is the ring's gain and the filter's R C corners, and model/filter_choice.py was run again on the model bench's three parameter sets with the new bias cell. The reference spur has more than 50 dB of room (Reference spur), so we let |Z| at 50 MHz grow from 337 to 600 Ohm, which costs about 5 dB of spur and buys about 3 degrees.

```
python3 -m model.filter_choice build/signoff/model_*/spec/model/*/parameters.json \
    --reference 8.4815e3 107.3e-12 1.818e-12 19.1e3 0.5e-12 --impedance-most 600 --bandwidth 0.93e6 1.15e6
```

| Part | Before | Now | Drawn as |
|---|---|---|---|
| R1 | 8.49 kOhm | 8.73 kOhm | res_high_po 1.41 x 36.69 um |
| C1 | 107.3 pF | 107.3 pF | 59 MIM units of 30 x 30 um |
| C2 | 1.78 pF | 1.27 pF (C1/85) | two MIM halves of 30 x 10.34 um |
| R3 | 19.1 kOhm | 14.1 kOhm | res_high_po 1.41 x 59.78 um |
| C3 | 0.5 pF | 0.5 pF | MIM of 15.66 x 15.66 um |

The ideal ladder gave 0.930 to 1.041 MHz and 63.4 degrees at the worst case, against 0.893 to 1.006 MHz and 60.2 degrees for the values before. The planted fault tests/faults/lpf_c2_decimal.patch now draws C2's halves 103.4 um long in place of 10.34 um. In a copy of 5829535 with the patch applied, the model bench at tt gave 41.7 degrees of margin at 0.795 to 0.843 MHz, so phase_margin still catches it.

lpf bench, `signoff sim signoff/rawtide.toml lpf --corner CORNER` at 5829535, schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| zero, second and third pole | 170 kHz, 6.39 MHz, 29.9 MHz | 129 kHz, 4.97 MHz, 22.8 MHz | 230 kHz, 8.37 MHz, 40.0 MHz |
| preset_us (row filter_preset, at most 5) | 2.95 | 4.16 | 2.08 |
| hold_leak_pa (row filter_hold_leakage) | 2.1 | 6.1 | 2.3 |
| CPU seconds | 4.9 | 5.1 (3.8 at 4a089ac) | 4.9 |

The preset at ss_hot was 4.59 us at 4a089ac. The stiffer vpreset source brings it to 4.16 us.

Model bench, `signoff sim signoff/rawtide.toml model --corner CORNER` at 5829535, model from schematic decks with the extracted pump, against the CI run of 8ee102e:

| Corner | N = 16 | N = 18.25 | N = 20 | loop_bandwidth (0.75 to 1.33 MHz) | phase_margin (at least 55 deg) | Icp | At 8ee102e |
|---|---|---|---|---|---|---|---|
| tt | 1.044 MHz, 63.9 deg | 1.023 MHz, 64.1 deg | 0.972 MHz, 64.4 deg | 1.044 MHz | 63.9 deg | 97.7 uA | 0.944 MHz, 61.1 deg |
| ss_hot | 1.011 MHz, 62.8 deg | 1.014 MHz, 62.8 deg | 0.941 MHz, 63.6 deg | 0.941 MHz | 62.8 deg | 82.4 uA | 1.117 MHz, 57.3 deg |
| ff_cold | 1.006 MHz, 63.5 deg | 1.043 MHz, 63.4 deg | 0.987 MHz, 63.5 deg | 1.043 MHz | 63.4 deg | 117.5 uA | 0.836 MHz, 61.1 deg |

The bandwidth now lies within 0.94 to 1.05 MHz at every corner and ratio, where it spread from 0.836 to 1.117 MHz, and the least margin is 62.8 degrees at ss_hot, 7.8 degrees above the row. At the held lock points of the drift bench the bandwidth stays within 0.85 to 1.06 MHz and the margin at 62.3 degrees or more (Reference path notes, Loop at the held lock points). The jitter estimate is 4.91, 5.62 and 4.47 ps, against 5.12, 5.61 and 5.06 ps in the Model notes' table, and the bias cell's share 1.58, 2.03 and 1.24 ps, against 1.70, 2.10 and 1.45 ps.

The pump's current is now 82 uA at ss_hot, 16 % under tt. Its static charge a cycle fell with it (-3.20 fC, against -3.62 fC in the CI run of 8ee102e at about 95 uA), so the model's static error there stays near 38 ps (38.9 ps now). static_phase_error, the loop bench's row, had 31.7 ps at ss_hot in that CI run; the loop bench was not run on this branch.

### Detector

The reset pulse spreads by 1.52 from ss_hot to ff_cold, because most of it is logic on the corners' slow, hot, 1.71 V and fast, cold, 1.89 V ends, and only the delay resistor's share spreads less (1.33, with the gate capacitor flat). At 4a089ac it was 310.3, 387.3 and 254.8 ps at tt, ss_hot and ff_cold, 4.8 ps above the row's 250 ps at ff_cold. The delay resistor RD is now 5.55 um instead of 5.2 um, which centres the pulse:

| pfd bench at 5829535, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset_pulse_ps (row pfd_reset_pulse, 250 to 400) | 314.3 | 391.8 | 258.2 |
| room to the nearer limit | 85.7 | 8.2 | 8.2 |
| gain_near_zero (row pfd_gain_near_zero) | 1.022 | 1.007 | 1.009 |
| CPU seconds, at 4a089ac and now | 188, 172 | 183, 136 | 199, 187 |

Each end has 8.2 ps of room, against the 9.6 ps we aimed at, which needs a spread of 1.504 or less. The sizes, capacitors and resistor kinds we tried did not bring the spread under 1.517 at a pulse that can be centred (failure note Detector: the reset pulse's spread leaves no room for 9.6 ps at both ends). The longer pulse adds to the pump's charge a cycle in lock, and the model's pump run at ss_hot gives -3.20 fC with a 398 ps pulse, against -3.01 fC with 395 ps in a run of this branch before the filter and the resistor changed (the model bench at ss_hot, schematic decks).

## Reference spur

The reference spur comes from the ripple that the detector and the pump leave on vtune in lock, once a reference period. The refspur bench (`signoff sim signoff/rawtide.toml refspur --corner tt`, command `python3 -m benches.refspur`) measures that ripple with the ring's input as the filter's load and turns each harmonic into a sideband by narrow-band FM, spur = 20 log10(Kvco A_n / (2 f_n)), with A_n the ripple's amplitude at f_n = n x 50 MHz. spur_dbc is the worst of the first five harmonics, and the row ref_spur holds it at -30 dBc or below (ref_spur_stretch at -35).

The bench makes its own ring runs, on the ring fixture that the osc and model benches use:

1. vpreset from an operating point, then the logic's band search for 912.5 MHz (the drift bench's search rule) on the bands' frequencies at vpreset. Each band runs only when the search asks for it, which came to four bands at each corner.
2. Three points of the chosen band 50 mV apart around the expected lock voltage. A parabola through them gives the lock voltage and Kvco there.

It then finds the lock point of the detector and pump, with the filter but not the ring on vtune:

3. The trim's static balance at the lock voltage (the model bench's pump balance run).
4. A search run at zero detector offset, with the trim released from its balance, and a second one at least 10 ps further on, from the first run's settled trim. Each leaves out its first five cycles, while the trim settles. A line through the two charges a cycle gives the offset at which the net charge is zero, and the pump's slope. At tt, for example, the charge was -1.21 fC at zero offset and -0.03 fC at +12.14 ps, so zero charge lies at +12.45 ps with a slope of 97.5 uA.

The lock run has the same detector, pump, bias and filter, and the vco cell on vtune with its band code, output buffer and first divider cell. The filter's three capacitors start at the lock voltage, the trim at the search's settled level and the divided clock at the zero-charge offset. The ring is held still through 1 Ohm on ring1. Against the running ring this moved the harmonics of vtune by 0.33 uV at most (tt) and cut the run's CPU time threefold (failure note Refspur: the running ring made the lock run too slow for its budget). After two lead cycles, vtune is taken over a window of four whole reference periods. The line through the four cycles' means is removed, which takes out a drift and leaves a periodic ripple alone, and bin 4n of the window's DFT is harmonic n.

The window counts as in lock when its mean net charge a cycle, over the measured slope, is within 1 ps of zero, and when vtune's drift across it is below what a steady 10 ps error would give through the drawn filter. The bench prints both, and it stops with an error when either is exceeded. vtune's drift is the weaker test, because the trim's dither moves the charge of single cycles by up to 0.1 fC and vtune's cycle means with it (failure note Refspur: vtune's drift over the window followed the trim's dither). Every run of the bench sets chgtol = 1e-17, without which the pump's charge a cycle came out 0.5 fC off (failure note Refspur: the pump's charge a cycle came from ngspice's charge tolerance).

### Figures

With the pump from its extraction, the CI run of 2026-12-21 on commit 409b379 gave spur_dbc = -85.4, -87.5 and -83.9 dBc at tt, ss_hot and ff_cold (refspur bench, extracted pump, every other block schematic), 55 dB or more under the limit. With the bias cell, filter and detector of 5829535 (`signoff sim signoff/rawtide.toml refspur --corner CORNER`, same blocks) it gives -81.9, -83.0 and -79.9 dBc, 4 to 5 dB higher, as the filter's |Z| at 50 MHz of 600 Ohm in place of 337 Ohm predicts (Loop gain: bias cell, filter and detector), and still 50 dB under the limit. Its CPU time was 211, 344 and 277 s on the shared machine. The drawn pump's trim settles about 8 mV below its static balance at tt, so each search run now leaves out its first five cycles (failure note Refspur: the drawn pump's trim was still travelling in the search runs), and at tt the zero-charge offset moved from +12.45 ps to +27.8 ps.

The table below is from `signoff sim signoff/rawtide.toml refspur --corner CORNER --out build/signoff/refspur_CORNER` on 2026-12-21 at commit 8d642d0, with the schematic pump, one run at each corner. The bench prints which pump it simulated.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band kept by the search, vpreset | 9, 0.850 V | 14, 0.808 V | 2, 0.893 V |
| Lock voltage, Kvco | 0.795 V, 139.1 MHz/V | 0.685 V, 141.7 MHz/V | 1.031 V, 134.7 MHz/V |
| Zero-charge offset (divider after reference), pump slope | +12.45 ps, 97.5 uA | +16.64 ps, 96.4 uA | +0.57 ps, 98.9 uA |
| Window's net charge a cycle, as detector error | +0.030 fC, +0.30 ps | -0.002 fC, -0.02 ps | +0.058 fC, +0.59 ps |
| vtune drift across the window, limit | +10.5 uV, 61.0 uV | +9.0 uV, 60.3 uV | +2.6 uV, 61.8 uV |
| Ripple on vtune, peak to peak | 21.5 uV | 9.7 uV | 100.9 uV |
| Ripple at 50, 100, 150, 200, 250 MHz | 3.38, 2.20, 1.77, 1.45, 1.15 uV | 1.51, 1.06, 0.80, 0.62, 0.49 uV | 23.10, 10.01, 7.73, 6.13, 5.13 uV |
| Spur at each harmonic | -106.6, -116.3, -121.7, -126.0, -129.9 dBc | -113.4, -122.5, -128.5, -133.2, -137.1 dBc | -90.1, -103.4, -109.2, -113.7, -117.2 dBc |
| spur_dbc (row ref_spur, at most -30) | -106.6 dBc | -113.4 dBc | -90.1 dBc |
| Worst bin between harmonics | -95.4 dBc | -112.5 dBc | -92.9 dBc |
| CPU seconds, the bench's cpu_s (/usr/bin/time of signoff sim) | 86.0 (87.9) | 93.6 (95.8) | 99.6 (101.6) |

The spur is 60 dB or more under the specification's limit at every corner, and the fundamental is the worst harmonic everywhere. It is highest at ff_cold, where the zero-charge offset is only 0.6 ps and the fundamental is seven times that at tt. We have not yet separated which part of the pump's pulse sets it there.

The bins between harmonics hold the trim's dither, which moves the charge of single cycles by up to 0.1 fC in a pattern that does not repeat in four cycles. At ss_hot they come within 1 dB of the fundamental, and there the harmonics are not resolved from the dither's leakage. The dither itself is a spur at fractions of the reference, near -93 dBc at ff_cold in this window, and a longer window would be needed to place it.

Two simplifications lean the same way or do not matter at these levels. The FM rule takes the ring's gain at DC, while the V-to-I's own lag at 50 MHz can only lower the real spur. ref_clk leads ref_dtc by a fixed 1.5 ns, while in the loop at F = 0.25 it moves with the DTC code, which is a fractional pattern rather than the reference spur.

The lock run spends 35 to 45 CPU seconds of the bench's 86 to 100, the two search runs 15 to 16, the ring runs 22 to 30 and the pump balance 7 to 9 (the bench's own log of CPU seconds by deck, same runs).
