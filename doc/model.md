# Phase-domain model

The model predicts the loop's bandwidth, phase margin and random jitter, and its discrete-time path the lock time and fractional spurs, from parameters that the model bench measures on the schematic at the same corner, just before the model runs. The continuous-time part is model/continuous.py (loop gain, bandwidth, margin, lock points) and model/noise.py (phase noise by source and its jitter). model/discrete.py steps the plant (model/plant.py) one edge at a time around the logic's bit-exact reference (model/control.py). model/parameters.py holds the parameter set that every part reads. Every figure below comes from `signoff sim signoff/rawtide.toml model --corner CORNER --out build/signoff/model_CORNER` on 2026-12-21 at commit e5aa508 (tt from 06:14, ss_hot from 06:17, ff_cold from 06:20 UTC), run on the schematic decks, so each is a model figure with schematic parameters.

## Loop gain

We write the open-loop gain as

    G(f) = Icp Z(f) Kvco / (N s) e^(-s Tref / 2),   s = 2 pi j f

with Kvco in Hz/V, so the detector's 1/(2 pi) and the ring's 2 pi cancel. The factor e^(-s Tref/2) is the detector's sampling delay, 3.6 degrees at 1 MHz.

- Icp is the mean of the static up and dn currents at the trim level that the pump's own loop settles to.
- Z(f) is the filter's transimpedance from a current into vctrl to the voltage on vtune, measured by AC analysis from 1 kHz to 1 GHz with the ring's gate on vtune, and used as measured. The drawn values alone would mislead, because the third pole loads the second (the note Loop filter: the third pole loads the second).
- Kvco is the slope of the chosen band's curve at the lock voltage. The band follows the search's rule: the band nearest the target at vtune = 0.85 V, stepped toward the target, as the sequencer's retries do, when its curve can't reach it. A monotone cubic through the band's points gives the lock voltage and the slope, because the curves bend most at low vtune.

The bandwidth is the unity-gain frequency of G and the margin is 180 degrees plus its phase there. The bench works both out at N = 16, 18.25 and 20 and prints, as bandwidth_mhz, the one farthest from 1 MHz on a log scale, and, as phase_margin_deg, the least margin.

| Corner | N | Band | vtune (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 0.618 | 71.0 | 98.4 | 1.066 | 60.0 |
| tt | 18.25 | 8 | 0.801 | 80.4 | 98.4 | 1.059 | 60.1 |
| tt | 20 | 10 | 0.525 | 93.3 | 98.4 | 1.117 | 59.5 |
| ss_hot | 16 | 10 | 0.713 | 46.8 | 95.4 | 0.804 | 61.1 |
| ss_hot | 18.25 | 12 | 0.704 | 54.1 | 95.4 | 0.813 | 60.9 |
| ss_hot | 20 | 13 | 1.123 | 55.9 | 95.4 | 0.770 | 61.5 |
| ff_cold | 16 | 1 | 0.824 | 95.0 | 102.3 | 1.253 | 60.4 |
| ff_cold | 18.25 | 3 | 1.030 | 110.3 | 102.3 | 1.274 | 60.2 |
| ff_cold | 20 | 5 | 0.928 | 119.9 | 102.3 | 1.264 | 60.3 |

Both rows are met at every corner, loop_bandwidth with 2.7 % of room at ss_hot and 4.2 % at ff_cold.

## Filter values

The first-cut ring's gain follows the corner: Kvco/f is 5.7 %/V at ss_hot, 8.7 %/V at tt and 12.1 %/V at ff_cold. With R1 and C1 following the res and cap corners and Icp following the bias, the loop gain spreads by 1.61 from ss_hot to ff_cold, and the first-cut filter gave 0.66 MHz at ss_hot (the note Loop filter: bandwidth under the row at ss_hot). The row's window spans 1.77, so the filter must centre the bandwidth with little room to spare.

model/filter_choice.py chooses the values from the three corners' parameter sets. It takes Icp and Kvco at each corner and ratio, and the corner's R and C scales from the fitted R1 and C1. It then searches the ideal ladder for the most margin at the worst case with every bandwidth inside 0.77 to 1.30 MHz, no more C1 than today's, no less attenuation at 50 MHz than today's, and C3 at least 0.5 pF, so that the third pole moves less with the ring's gate than with C3. The ideal ladder with 0.3 pF for the ring's gate gave 57.4 degrees at the worst case, about 2 degrees under the margin from the measured transimpedance, so it errs on the safe side.

| Part | First cut | Chosen | Drawn as |
|---|---|---|---|
| R1 | 14.0 kOhm | 16.2 kOhm | res_high_po 1.41 x 69.11 um |
| C1 | 61.9 pF | 61.9 pF | 34 MIM units of 30 x 30 um |
| C2 | 2.07 pF | 1.38 pF (C1/45) | two MIM halves of 30 x 11.33 um |
| R3 | 10.0 kOhm | 25.4 kOhm | res_high_po 1.41 x 108.74 um |
| C3 | 1.0 pF | 0.5 pF | MIM of 15.66 x 15.66 um |

With these values the lpf bench's rows hold: filter_preset gives 1.97, 2.67 and 1.40 us and filter_hold_leakage 2.1, 6.1 and 2.3 pA at tt, ss_hot and ff_cold.

The ring is being redesigned, so its gain will change. To redo the choice, run the model bench at the three corners, each with its own output folder so that the runs don't empty each other's, then give the three parameter sets and the values drawn at the time:

```
signoff sim signoff/rawtide.toml model --corner tt --out build/signoff/model_tt   # and ss_hot, ff_cold
python3 -m model.filter_choice build/signoff/model_*/spec/model/*/parameters.json \
    --reference 16.2e3 61.9e-12 1.38e-12 25.4e3 0.5e-12
```

It prints today's and the chosen values with their bandwidths, least margin and attenuation, and the lengths to draw in xschem/lpf.sch. If the ring's new gain spreads by more than the window allows, no choice fits, and the plan's fallback is a pump current code.

## Noise and jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so every source comes from .noise and a sensitivity, and each reaches the output through its own transfer in the closed loop.

| Source | How it is measured | Transfer to the output phase |
|---|---|---|
| ring stages | impulse sensitivity h at ring1 from 20 kicks of 1 fC in one transient, and device noise from .noise with the three ring nodes frozen at 20 points of a cycle and the bias lines held | 1 / (1 + G) |
| ring's own bias lines (V-to-I, mirrors) | .noise current into held vbn and vbp, times the ring's frequency shift for 1 uA injected there | FM, 1 / (f (1 + G)) |
| bias cell | the bias cell's devices in the same runs, and in the pump's and filter's | as the path it takes |
| pump, OTA and trim | .noise current into a held vctrl with both currents steered there, times the steering duty for white noise and its square for flicker | 2 pi N / Icp x G / (1 + G) |
| filter resistors and switch | .noise at vtune with the pump open | Kvco / f / (1 + G) |
| refbuf, DTC, PFD, divider | each node frozen where it crosses mid-supply, with a white edge variance of S tau / (2 I^2) and slow noise moving the edge by tau / I times the current | 2 pi f_out x G / (1 + G) |

For the ring stages, the kick shifts give h in rad/C. For each device we take the cycle mean of h^2 S for white noise, and the square of the cycle mean of h sqrt(S) for flicker, which is slow against the cycle and adds through the part of h that does not average out. The three stages are alike, so stage 1's devices count three times. The jitter is the phase noise integrated from 10 kHz to 25 MHz, divided by 2 pi f_out.

| Corner, N = 16 | Total (ps) | Ring (ps) | Bias (ps) | Pump (ps) | Filter (ps) | Reference (ps) |
|---|---|---|---|---|---|---|
| tt | 130.2 | 52.4 | 119.2 | 0.42 | 0.49 | 0.56 |
| ss_hot | 119.2 | 49.5 | 108.5 | 0.44 | 0.44 | 0.49 |
| ff_cold | 131.3 | 52.9 | 120.2 | 0.39 | 0.49 | 0.87 |

N = 16 is the worst ratio at every corner. The jitter row (15 ps) is missed by a factor of eight. The ring's category splits into its stages (10.4, 12.5 and 9.8 ps) and its own V-to-I and mirrors (about 50 ps), and the bias category is the bias cell's noise reaching vbn. The ring's frequency follows its stage current one for one, and most of that current is a fixed share mirrored from the bias cell, so the bias current's relative noise becomes frequency noise: -70 to -73 dBc/Hz at 1 MHz on the free-running ring, against -92 dBc/Hz from its stages. The loop passes it all above its bandwidth (the note Model: the ring's bias current sets the jitter).

The split answers whether the ring must draw more than its 0.72 to 1.05 mW. It need not: its stages give 10 to 12.5 ps, near the budget's 10 ps, and more current would leave the bias term as it is. The ring's fixed share and bias lines must be filtered well below the loop bandwidth. As a what-if on the same parameter sets, every bias-line source low-passed at 10 kHz gives 11.5 ps at tt, 13.7 ps at ss_hot and 10.7 ps at ff_cold, and at 100 kHz 29 to 36 ps.

![Output phase noise by source at ff_cold, N = 16, model, estimate, from signoff sim signoff/rawtide.toml model --corner ff_cold on 2026-12-21, a run made before the tables' runs](plots/phase_noise.png)

doc/plots/phase_noise.py draws this plot from the run folder's phase_noise.npz.

## Parameters from the block decks

The model bench runs lean copies of the block decks, with only the points its figures need, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Benches share no results, so nothing is taken from the block benches' own runs. It writes the corner's parameter set as parameters.json in its run folder.

| Parameter | Deck | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band curves | model_ring.sp: 16 bands at 0.85 V, the chosen bands at seven points | 16 bands, 3 with curves | 16, 3 | 16, 3 |
| Icp up, dn after trim (uA) | model_pump.sp, 20 lock-like cycles from the static balance, then model_pump_noise.sp | 98.44, 98.35 | 95.46, 95.39 | 102.32, 102.24 |
| detector reset pulse (ps) | model_pump.sp, real PFD on the pump | 313 | 404 | 275 |
| static phase error (ps) | the pump's net charge a cycle over Icp | -5.0 | +4.5 | +9.6 |
| pump's extra charge as a current (nA) | the same, less the mismatch during the reset pulse | 23 | -23 | -50 |
| filter as a ladder, R1 / C1 / C2 / R3 / C3 with the ring | model_lpf.sp, a fit to the measured transimpedance | 16.1 k / 61.9 p / 1.43 p / 30.2 k / 0.52 p | 19.0 k / 69.5 p / 1.58 p / 36.2 k / 0.58 p | 13.5 k / 54.7 p / 1.28 p / 24.6 k / 0.46 p |
| DTC coarse setting, INL (ps) | model_dtc.sp: codes 0 and 127 at each setting, then the bit codes and 63, 95 | 1, 2.04 | 0, 1.48 | 3, 2.06 |
| bbpd offset, worst of seeds 1 to 3 (ps) | model_bbpd.sp with the kit's mismatch on | -16.9 | -24.7 | -12.4 |
| bbpd trim step (ps a code) | model_bbpd.sp, the trim's delay at codes 0 and 127 in seed 1's run | 1.206 | 1.359 | 1.030 |
| divider delay (ps) | model_divider.sp at 912.5 MHz, ratio 18 | 330 | 416 | 267 |
| bias start-up (us) | model_bias.sp, 1 us supply ramp | 0.96 | 0.96 | 0.99 |
| vpreset (V) | model_pump_noise.sp | 0.850 | 0.808 | 0.893 |
| ring power (mW) | model_ring.sp at the nominal lock point | 0.86 | 0.72 | 1.05 |

The DTC table holds all 128 codes at each coarse setting. The chosen setting's bit weights and a bow that grows as the square of the switched load come from 11 codes. The other settings keep that shape, scaled to their own delays at codes 0 and 127, so the INL above is the model's and not the dtc bench's sweep. Each DTC run starts with one cycle at code 0, which we drop, because the first cycle after start-up reads about 1 ps long while the second already matches the third within 0.01 ps.

The bbpd's offset is bisected in eight halvings of +-40 ps at the zero-offset code 64, read on the comparator's latch 4 ns after ref_dtc. Without mismatch it is -0.2 ps at tt, so the schematic alone hides the offset. With mismatch it reaches -24.7 ps at ss_hot, inside the trim's reach of more than 60 ps each way. The trim step is the change of the trim's own delay from code 0 to code 127 over 127. That delay is the area between ref_dtc and the input pair's reference gate over a fixed window, as in the bbpd bench, and at tt it gave 1.202 ps a code against 1.196 ps from bisecting the offset at both ends. bbpd_jitter_s is the loop's own integrated jitter at N = 18.25 (115, 104 and 114 ps), because that is what the flop sees.

## One extraction for two benches

benches/model.py has one function that builds a corner's Parameters from block runs, and both the model bench and the loop bench call it:

    extraction = model.extract_parameters(corner, log, scope)

It runs two chains of decks side by side, one ngspice each, in corner.folder. The ring chain holds the band sweep, the curves, the impulse sensitivity and the frozen noise. The other chain holds bias, DTC, bbpd, divider, pump and detector, filter and edge noise, and waits for the ring's lock voltage before the pump. The result carries the Parameters, the pump's settled trim voltage at the nominal lock point, and the measured points, which `add_band_curve` uses to measure a band that had only its preset point. A Scope says what the caller needs:

| Scope field | Model bench | Loop bench |
|---|---|---|
| ratios | 16, 18.25 and 20 | 18.25 |
| nominal (pump, filter, divider, impulse sensitivity) | 18.25 | 18.25 |
| noise (impulse sensitivity, frozen ring, edge, pump and filter noise) | yes | no, so no noise sources and no bbpd jitter |
| dtc_bits (the bit codes for the INL shape) | yes | no, straight between codes 0 and 127 |
| bbpd_seeds | 1, 2 and 3 with the kit's mismatch | none, the nominal bbpd |

The loop's transistor runs are noiseless and nominal, so its model takes the bbpd's nominal offset and no jitter, and its step response is compared in 4-cycle averages, which the INL shape does not reach.

## The model bench

`signoff sim signoff/rawtide.toml model --corner CORNER` runs `python3 -m benches.model`. It prints the netlist and corner it simulated, runs the extraction with the full scope, and then the model. Its log lists the CPU seconds of every deck.

| Printed figure | Meaning |
|---|---|
| bandwidth_mhz, phase_margin_deg | worst over N = 16, 18.25 and 20 (rows loop_bandwidth, phase_margin) |
| jitter_ps | integrated jitter at the worst ratio, estimate (rows jitter, jitter_stretch) |
| jitter_ring_ps, jitter_bias_ps, jitter_pump_ps, jitter_filter_ps, jitter_reference_ps | its split by category |
| bandwidth_nN_mhz, phase_margin_nN_deg, jitter_ratio, bandwidth_ratio, margin_ratio | each ratio's figures, and which ratio was worst |
| lock_time_us | the worse of power-up to lock at 18.25 and at 18 + 2^-20 (row lock_time) |
| frac_spur_dbc | the worst spur over the sweep of ten words, near-integer ones included (row frac_spur) |
| ring_power_mw, icp_ua, pump_mismatch_pct, static_phase_error_ps, bbpd_offset_mismatch_ps, bbtrim_step_ps, dtc_inl_ps, divider_delay_ps | block figures the model used |
| cpu_s | ngspice's CPU seconds and the bench's own |

| Discrete path | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock from power-up at 18.25 (us) | 30.98 | 30.96 | 30.96 |
| lock from power-up at 18 + 2^-20 (us), row lock_time | 33.99 | 34.13 | 33.99 |
| worst spur (dBc), row frac_spur | -30.5 at 19 + 4093/4096 | -8.1 at 19 + 4093/4096 | -9.7 at 16 + 4035/4096 |
| worst spur among words that are not near-integer (dBc) | -42.9 at 17.5 | -28.6 at 19 + 200/4096 | -19.7 at 19 + 200/4096 |

lock_time is met at every corner. frac_spur is met at tt by 0.5 dB and missed by some 20 dB at ss_hot and ff_cold, where the calibration ends far from the gain the DTC needs (the note Model: calibration ends far from the DTC's gain at ss_hot and ff_cold). The spur figures carry the bbpd's jitter of 104 to 115 ps, which comes from the bias noise that the jitter row also misses by.

| CPU seconds, user and system | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole bench (/usr/bin/time around signoff sim) | 253 | 261 | 354 |
| of which the bench's own Python (the discrete path mostly) | 23 | 23 | 21 |

The budget is 300 a corner, and ff_cold missed it in this run. The same deck's CPU time moved by up to a factor of two between runs on this day as the machine's load changed (dtc_search took 24 to 47 s at tt), and an earlier run of ff_cold, with two more DTC cycles and three more bbpd runs, took 304 s. The fast corner costs most, in the ring's runs and the edge noise, whose frozen operating points converge slowly there.

## Planted fault

tests/faults/lpf_c2_decimal.patch draws both halves of C2 113.3 um long in place of 11.33 um, a slipped decimal point. The [[fault]] in signoff/rawtide.toml names phase_margin as the row it breaks. In a scratch copy with the patch applied, `signoff sim signoff/rawtide.toml model --corner tt` on 2026-12-21 gave 30.1 degrees of margin and 0.71 MHz of bandwidth, against 59.5 degrees and 1.06 to 1.12 MHz without it, so phase_margin and loop_bandwidth both fail.

## What the estimate leaves out

- The frozen circuits are operating points at each instant, not the large-signal trajectory, so a dynamic node's memory between instants is not there.
- The ring's impulse sensitivity and frozen noise come from N = 18.25's band and lock point and serve the other ratios as well.
- The pump's OTA reaches vctrl only through charge sharing at the steering edges, which the static noise run does not see.
- The frozen-edge formula counts a stage driven by a slow input, such as the sharpener's first stage on the DTC's ramp, more than once over, so the reference figure is an upper estimate. The PFD's dn path is taken equal to its up path.
- Supply noise is not in the model.
