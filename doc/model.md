# Phase-domain model

The model predicts the loop's bandwidth, phase margin and random jitter, and its discrete-time path the lock time and fractional spurs, from parameters that the model bench measures on the schematic at the same corner, just before the model runs. The continuous-time part is model/continuous.py (loop gain, bandwidth, margin, lock points) and model/noise.py (phase noise by source and its jitter). model/discrete.py steps the plant (model/plant.py) one edge at a time around the logic's bit-exact reference (model/control.py). model/parameters.py holds the parameter set that every part reads. Every figure below comes from `signoff sim signoff/rawtide.toml model --corner CORNER`, each corner with its own output folder, on 2026-12-21 at commit 0570c3b (all three from 09:37 UTC), run on the schematic decks of the redesigned ring with its gate filter, so each is a model figure with schematic parameters. The sections on the filter's values and the temperature crossings keep runs at 18ec1ec, before the gate filter, and say so.

## Loop gain

We write the open-loop gain as

    G(f) = Icp Z(f) H(f) Kvco / (N s) e^(-s Tref / 2),   s = 2 pi j f

with Kvco in Hz/V, so the detector's 1/(2 pi) and the ring's 2 pi cancel. The factor e^(-s Tref/2) is the detector's sampling delay, 3.6 degrees at 1 MHz.

- Icp is the mean of the static up and dn currents at the trim level that the pump's own loop settles to.
- Z(f) is the filter's transimpedance from a current into vctrl to the voltage on vtune, measured by AC analysis from 1 kHz to 1 GHz with the ring on vtune, and used as measured. The drawn values alone would mislead, because the third pole loads the second (the note Loop filter: the third pole loads the second).
- H(f) is the ring's V-to-I, the current it adds to vring per volt on vtune, over its value at 1 kHz. It comes from the same AC run, with vring held for AC by a large capacitor behind a current meter. At 1 MHz it lags by 1.95 degrees at tt, 2.46 at ss_hot and 1.77 at ff_cold, close to the ring notes' own figures for vtune near 0.85 V.
- Kvco is the slope of the chosen band's curve at the lock voltage. The band follows the search's rule: the band nearest the target at vtune = 0.85 V, stepped toward the target, as the sequencer's retries do, when its curve can't reach it. A monotone cubic through the band's points gives the lock voltage and the slope, because the curves bend most at low vtune.

The bandwidth is the unity-gain frequency of G and the margin is 180 degrees plus its phase there. The bench works both out at N = 16, 18.25 and 20 and prints, as bandwidth_mhz, the one farthest from 1 MHz on a log scale, and, as phase_margin_deg, the least margin.

| Corner | N | Band | vtune (V) | Kvco (MHz/V) | Icp (uA) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 0.931 | 125.3 | 98.4 | 1.013 | 61.1 |
| tt | 18.25 | 9 | 0.795 | 137.5 | 98.4 | 0.977 | 61.4 |
| tt | 20 | 11 | 0.733 | 145.3 | 98.4 | 0.944 | 61.6 |
| ss_hot | 16 | 11 | 0.918 | 123.7 | 95.4 | 1.114 | 57.4 |
| ss_hot | 18.25 | 14 | 0.686 | 141.5 | 95.4 | 1.117 | 57.3 |
| ss_hot | 20 | 15 | 0.920 | 143.4 | 95.4 | 1.039 | 58.6 |
| ff_cold | 16 | 0 | 0.788 | 115.0 | 102.4 | 0.836 | 61.1 |
| ff_cold | 18.25 | 3 | 0.708 | 141.0 | 102.4 | 0.894 | 61.2 |
| ff_cold | 20 | 5 | 0.694 | 144.9 | 102.4 | 0.843 | 61.1 |

Both rows are met at every corner. loop_bandwidth has 11 % of room at ff_cold and 16 % at ss_hot, and phase_margin has 2.3 degrees at ss_hot, where the second and third poles sit lowest. At the other temperature end within each process the bandwidth leaves the row's window, which the section Temperature crossings shows.

## Filter values

The redesigned ring's gain is about 1.75 times the first cut's, and as a share of frequency it hardly moves with the corner (14.6 to 15.7 %/V). Kvco/N is therefore nearly the same at every ratio, and the loop gain spreads mostly with Icp (beta multiplier, 95 to 102 uA) and with the filter's own R and C corners. Icp R1 goes as 1/(mu R), so the product rises from ff_cold to ss_hot, and the bandwidth spreads by 1.30 over the corners and ratios.

model/filter_choice.py chooses the values from the three corners' parameter sets. It takes Icp, Kvco and the V-to-I's transfer at each corner and ratio, and the corner's R and C scales from the fitted R1 and C1, and searches the ideal ladder (with 0.3 pF for vtune's input) for the most margin at the worst case with every bandwidth inside a window. With C1 held at the first-cut 61.9 pF no choice reached 55 degrees (the note Loop filter: 33 degrees of margin on the redesigned ring's gain), so C1 was allowed to grow with the gain. We kept the attenuation at 50 MHz of the filter before (|Z| = 343 Ohm) and asked for 0.84 to 1.25 MHz, so that the bandwidth stays near the specification's 1 MHz rather than at the edge of the row. The ideal ladder gave 58.4 degrees at the worst case, and the measured transimpedance gives 57.5.

| Part | Before (first-cut ring) | Now | Drawn as |
|---|---|---|---|
| R1 | 16.2 kOhm | 8.49 kOhm | res_high_po 1.41 x 35.62 um |
| C1 | 61.9 pF | 107.3 pF | 59 MIM units of 30 x 30 um |
| C2 | 1.38 pF | 1.78 pF (C1/61) | two MIM halves of 30 x 14.63 um |
| R3 | 25.4 kOhm | 19.1 kOhm | res_high_po 1.41 x 81.49 um |
| C3 | 0.5 pF | 0.5 pF | MIM of 15.66 x 15.66 um |

The zero is at 175 kHz and the third pole near 10 MHz with vtune's input (lpf bench, tt). Note that the ring's gain times |Z| at 50 MHz is now about 1.75 times what it was, so the same ripple at vctrl gives a reference spur about 5 dB higher. The refspur bench is not built yet, and it will tell whether that matters.

The lpf bench's rows hold with these values (`signoff sim signoff/rawtide.toml lpf`, 2026-12-21, schematic of commit 35151f3):

| Figure | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| preset_us (filter_preset) | at most 5 | 3.36 | 4.59 | 2.40 |
| hold_leak_pa (filter_hold_leakage) | at most 1000 | 2.1 | 6.1 | 2.3 |

The preset at ss_hot has 0.41 us of room. It is set by the bias cell rather than by the switches, because vpreset itself sags to 0.37 V when the switches close on 120 pF and the preset waits for it to recover.

To redo the choice, run the model bench at the three corners, each with its own output folder so that the runs don't empty each other's, then give the three parameter sets (the vtoi.json beside each is read too) and the values drawn at the time:

```
signoff sim signoff/rawtide.toml model --corner tt --out build/signoff/model_tt   # and ss_hot, ff_cold
python3 -m model.filter_choice build/signoff/model_*/spec/model/*/parameters.json \
    --reference 8.494e3 107.26e-12 1.7825e-12 19.074e3 0.5e-12 --bandwidth 0.84e6 1.25e6
```

It prints today's and the chosen values with their bandwidths, least margin and attenuation, and the lengths to draw in xschem/lpf.sch. --c1-most and --impedance-most move the limits on C1 and on |Z| at 50 MHz, which default to today's values.

## Noise and jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so every source comes from .noise and a sensitivity, and each reaches the output through its own transfer in the closed loop.

| Source | How it is measured | Transfer to the output phase |
|---|---|---|
| ring stages | impulse sensitivity h at ring1 from 20 kicks of 1 fC in one transient, after twelve periods of settling, and device noise from .noise with the three ring nodes frozen at 20 points of a cycle and vring held at its running level | 1 / (1 + G) |
| ring's feed: fixed share, control share, the ring's reference | .noise current into the held vring, with the ring's nodes at the last frozen point, times the ring's frequency change for 5 uA into vring either way | FM, 1 / (f (1 + G)) |
| bias cell | the bias cell's devices in the same vring run, and in the pump's and filter's | as the path it takes |
| pump, OTA and trim | .noise current into a held vctrl with both currents steered there, times the steering duty for white noise and its square for flicker | 2 pi N / Icp x G / (1 + G) |
| filter resistors and switch | .noise at vtune with the pump open | Kvco / f / (1 + G) |
| refbuf, DTC, PFD, divider | each node frozen where it crosses mid-supply, with a white edge variance of S tau / (2 I^2) and slow noise moving the edge by tau / I times the current | 2 pi f_out x G / (1 + G) |

For the ring stages, the kick shifts give h in rad/C. For each device we take the cycle mean of h^2 S for white noise, and the square of the cycle mean of h sqrt(S) for flicker, which is slow against the cycle and adds through the part of h that does not average out. The three stages are alike, so stage 1's devices count three times. The ring's nodes swing between ground and vring, so the edges of the kick run are read at half of vring (0.52 to 0.57 V).

The ring's feed is split by the device's place in the vco cell (feed_category in benches/model.py, which the ring's own noise deck also uses). The fixed share is MPFIX, the filter on its gate (RFILT1 to RFILT8, CFILT1 to CFILT7) and the filter's two power-up bypasses, the logic's and the timer's, with the timer. The control share is the V-to-I (MNFOL, MPFBK, RC, the sink MNSINK with MPSK and MNSKD, MPFB) with MPCTL. MPBIAS, the ibias diode whose copies bias the follower and the sink, counts with the bias cell, whose noise it carries. The reference is every device of the vco_ref instance. Any other device of the cell outside the stages counts as the ring's other devices (the band decoder and the restorer), which give no noise at vring. The stages' own devices are left out of the vring run, because the impulse sensitivity counts them, and so are the filter's, which its own run counts.

| Corner, N = 16 | Total (ps) | Ring stages | Ring's reference | Fixed share | Control share | Bias cell | Pump | Filter | Reference path |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.12 | 3.54 | 0.22 | 2.60 | 1.73 | 1.70 | 0.41 | 0.74 | 0.56 |
| ss_hot | 5.61 | 3.53 | 0.19 | 3.01 | 2.06 | 2.10 | 0.53 | 0.85 | 0.57 |
| ff_cold | 5.06 | 3.80 | 0.27 | 2.45 | 1.38 | 1.45 | 0.33 | 0.59 | 0.80 |

These are the CI run of 2026-12-21 on commit 46b1f41 (`make check`), whose totals match the runs at 0570c3b named above. The commits between moved the gate filter's numbered resistors, its bypass and timer from the ring's other devices into the fixed share and MPBIAS from the control share into the bias cell, so the other devices now give nothing.

N = 16 is the worst ratio at every corner, and the jitter row (15 ps) and its stretch (12 ps) are met with room at every corner. On the first-cut ring of this redesign the ring's reference (vco_ref) gave 48.8 to 56.7 ps of a 49.7 to 57.9 ps total, because its noise reached MPFIX's gate through an RC whose pole was near 11 MHz. MPFIX's gate now sits behind 4 MOhm and 28 pF, a pole near 1.4 kHz, so the reference's noise is filtered far below the loop bandwidth and gives 0.2 to 0.3 ps (the Ring oscillator notes, The fixed share's gate filter). What is left is spread over the ring's stages (3.5 to 3.8 ps), MPFIX and the filter's resistors (2.5 to 3.0 ps), the control path and the bias cell. The ring stages' share shows that the ring does not need more current.

![Output phase noise by source at ss_hot, N = 16, model, estimate, from signoff sim signoff/rawtide.toml model --corner ss_hot on 2026-12-21 at 0570c3b](plots/phase_noise.png)

doc/plots/phase_noise.py draws this plot from the run folder's phase_noise.npz.

## Parameters from the block decks

The model bench runs lean copies of the block decks, with only the points its figures need, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Benches share no results, so nothing is taken from the block benches' own runs. The ring decks include benches/ring_fixture.spice, so the ring is fed and loaded exactly as in the osc bench. The bench writes the corner's parameter set as parameters.json in its run folder, and the V-to-I's transfer beside it as vtoi.json.

| Parameter | Deck | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band curves | model_ring.sp: 16 bands at 0.85 V, the chosen bands at seven points | 16 bands, 3 with curves | 16, 3 | 16, 3 |
| ring's gain from current into vring (MHz/uA) | model_ring.sp, 5 uA into vring either way at the nominal lock point | 1.088 | 1.276 | 0.940 |
| V-to-I lag at 1 MHz (degrees) | model_lpf.sp, vring held for AC | 1.95 | 2.46 | 1.77 |
| Icp up, dn after trim (uA) | model_pump.sp, 20 lock-like cycles from the static balance, then model_pump_noise.sp | 98.44, 98.36 | 95.47, 95.40 | 102.51, 102.36 |
| detector reset pulse (ps) | model_pump.sp, real PFD on the pump | 313 | 404 | 274 |
| static phase error (ps) | the pump's net charge a cycle over Icp | -5.1 | +4.3 | +14.3 |
| pump's extra charge as a current (nA) | the same, less the mismatch during the reset pulse | 24 | -22 | -75 |
| filter as a ladder, R1 / C1 / C2 / R3 / C3 with the ring | model_lpf.sp, a fit to the measured transimpedance | 8.36 k / 107 p / 2.09 p / 91.9 k / 0.18 p | 9.84 k / 121 p / 2.40 p / 95.4 k / 0.22 p | 7.01 k / 95.0 p / 1.92 p / 63.1 k / 0.21 p |
| DTC coarse setting, INL (ps) | model_dtc.sp: codes 0 and 127 at each setting, then the bit codes and 63, 95 | 1, 2.04 | 0, 1.48 | 3, 2.06 |
| bbpd offset, worst of seeds 1 to 3 (ps) | model_bbpd.sp with the kit's mismatch on | -16.9 | -24.7 | -12.4 |
| bbpd trim step (ps a code) | model_bbpd.sp, the trim's delay at codes 0 and 127 in seed 1's run | 1.206 | 1.359 | 1.030 |
| divider delay (ps) | model_divider.sp at 912.5 MHz, ratio 18 | 330 | 416 | 267 |
| bias start-up (us) | model_bias.sp, 1 us supply ramp | 0.96 | 0.96 | 0.99 |
| vpreset (V) | model_pump_noise.sp | 0.850 | 0.808 | 0.893 |
| ring power (mW) | model_ring.sp at the nominal lock point, the vco cell's whole supply current | 1.60 | 1.26 | 1.95 |

The ladder fit puts R3 near 90 kOhm and C3 near 0.2 pF, far from the drawn 19.1 kOhm and 0.5 pF, because vtune's load is the follower's input and not a plain capacitor. The fit still matches the measurement within 0.12 to 0.23 dB rms from 10 kHz to 50 MHz, and only the discrete path uses it. Bandwidth and margin use the measured transimpedance.

The DTC table holds all 128 codes at each coarse setting. The chosen setting's bit weights and a bow that grows as the square of the switched load come from 11 codes. The other settings keep that shape, scaled to their own delays at codes 0 and 127, so the INL above is the model's and not the dtc bench's sweep. Each DTC run starts with one cycle at code 0, which we drop, because the first cycle after start-up reads about 1 ps long while the second already matches the third within 0.01 ps.

The bbpd's offset is bisected in eight halvings of +-40 ps at the zero-offset code 64, read on the comparator's latch 4 ns after ref_dtc. Without mismatch it is -0.2 ps at tt, so the schematic alone hides the offset. With mismatch it reaches -24.7 ps at ss_hot, inside the trim's reach of more than 60 ps each way. The trim step is the change of the trim's own delay from code 0 to code 127 over 127. bbpd_jitter_s is the loop's own integrated jitter at N = 18.25 (48, 50 and 45 ps), because that is what the flop sees.

## One extraction for two benches

benches/model.py has one function that builds a corner's Parameters from block runs, and both the model bench and the loop bench call it:

    extraction = model.extract_parameters(corner, log, scope)

It runs two chains of decks side by side, one ngspice each, in corner.folder. The ring chain holds the band sweep, the curves, the vring probe, the impulse sensitivity and the frozen noise. The other chain holds bias, DTC, bbpd, divider, pump and detector, filter and edge noise, and waits for the ring chain before the pump. The result carries the Parameters, the pump's settled trim voltage at the nominal lock point, and the measured points, which `add_band_curve` uses to measure a band that had only its preset point. A Scope says what the caller needs:

| Scope field | Model bench | Loop bench |
|---|---|---|
| ratios | 16, 18.25 and 20 | 18.25 |
| nominal (pump, filter, divider, impulse sensitivity) | 18.25 | 18.25 |
| noise (vring probe, impulse sensitivity, frozen ring, edge, pump and filter noise) | yes | no, so no noise sources and no bbpd jitter |
| dtc_bits (the bit codes for the INL shape) | yes | no, straight between codes 0 and 127 |
| bbpd_seeds | 1, 2 and 3 with the kit's mismatch | none, the nominal bbpd |

The loop's transistor runs are noiseless and nominal, so its model takes the bbpd's nominal offset and no jitter, and its step response is compared in 4-cycle averages, which the INL shape does not reach.

## The model bench

`signoff sim signoff/rawtide.toml model --corner CORNER` runs `python3 -m benches.model`. It prints the netlist and corner it simulated, runs the extraction with the full scope, and then the model. Its log lists the CPU seconds of every deck.

Every block deck of the model, loop and reference spur benches goes through benches/deck_cache.py. A deck whose text, included subcircuits, kit files, simulator and start-up file match an earlier run takes that run's log and output files from build/cache/ngspice/ instead of simulating again. Only the subcircuits that the deck instantiates count, and the run folder and the project's root are taken out of the text. So the loop bench's block extraction and the model bench at the same corner share the decks they have in common, and the copy that signoff makes for a planted fault in the loop filter simulates again only the decks that contain the filter. A failed run is never kept. A reused deck counts no CPU time in the bench that reuses it, and the log names it (figure reused_decks).

| Printed figure | Meaning |
|---|---|
| bandwidth_mhz, phase_margin_deg | worst over N = 16, 18.25 and 20 (rows loop_bandwidth, phase_margin) |
| jitter_ps | integrated jitter at the worst ratio, estimate (rows jitter, jitter_stretch) |
| jitter_ring_ps | the ring's stages |
| jitter_ring_reference_ps, jitter_ring_fixed_ps, jitter_ring_control_ps, jitter_ring_other_ps | the ring's feed by path |
| jitter_bias_ps, jitter_pump_ps, jitter_filter_ps, jitter_reference_ps | the bias cell, the pump, the filter, and the reference path with the divider |
| bandwidth_nN_mhz, phase_margin_nN_deg, jitter_ratio, bandwidth_ratio, margin_ratio | each ratio's figures, and which ratio was worst |
| vtoi_lag_deg | the V-to-I's lag at 1 MHz |
| lock_time_us | the worse of power-up to lock at 18.25 and at 18 + 2^-20, the ring's bypass release included (row lock_time) |
| frac_spur_dbc | the worst spur over the sweep of 23 words, near-integer ones on both sides of every integer included (row frac_spur) |
| ring_power_mw, icp_ua, pump_mismatch_pct, static_phase_error_ps, bbpd_offset_mismatch_ps, bbtrim_step_ps, dtc_inl_ps, divider_delay_ps | block figures the model used |
| cpu_s | ngspice's CPU seconds and the bench's own |
| reused_decks | decks whose earlier run was reused |

## Lock time and the spur sweep

The discrete path runs the plant around the logic's bit-exact reference from power-up, so lock_time holds the whole sequence: bias start-up, the band search, the loop's closing, calibration (for 18 + 2^-20 at 18.125 + 2^-20, then the move back) and the lock window. The reference opens the ring's gate-filter bypass at the RTL's count, 164 reference cycles (3.28 us) after reset, during the band search. The plant's band curves are those of the ring with its fixed share settled, which the bypass gives and the filter holds after it opens, so the release moves no curve, and the plant refuses a bypass that would open before the bias is up. The ring_startup bench holds the circuit to that: after supply ramps of 100 us and 1 ms, with reset released as the supply is up, the ring is within 0.040 % of its settled frequency over the search's first count at the corners and crossings it was run at (Ring oscillator notes, Start-up). After a 1 us ramp it is not, at ss, because the ring's reference settles only as that count starts, and the model does not cover that case.

The sweep holds 23 words. Eighteen are fractions j/4096, whose pattern repeats within the 4096-cycle record, so their spurs fall on whole bins of the Hann-windowed FFT: the ten words of the first sweep (16 + 3/4096, 16 + 1365/4096, 17 + 61/4096, 17.5, 18.25, 18 + 2731/4096, 19 + 200/4096, 19 + 3500/4096, 19 + 4093/4096 and 16 + 4035/4096), the six other words 3/4096 from an integer (17, 18 and 19 + 3/4096, and 16, 17 and 18 + 4093/4096), and 16 + 2045/4096 and 18 + 2051/4096 near 1/2. The other five lie 2^-20 from an integer (16 + 2^-20 to 19 + 2^-20, and 20 - 2^-20), and their pattern repeats only every 2^20 reference cycles, 21 ms, which the discrete loop would take some six CPU-minutes a word to run.

For those five we measure one whole period of the DTC's residual. The loop runs each of them from power-up to lock and on for the same 600 + 4096 cycles as the others, so calibration, the rescaling at the move and tracking are the logic's own. A pattern this slow lies almost wholly inside the loop's bandwidth, where the divider edge follows ref_dtc, so the output's timing error is the residual dtc(code) - (1 - a) T_out at each accumulator value a. The bench checks that first: over the loop's own 4096-cycle record, the output's error must follow the residual at the accumulator values the loop held within 1 ps rms, or the bench fails. It then takes the residual at all 2^20 accumulator values, from the coarse setting and G that the loop holds at the end of its record, shapes its spectrum by the closed loop's |H(f)| (the filter's ladder and the ring's gain at the lock point) and reads it with the same window, its bins falling at multiples of 47.7 Hz. Two patterns show there: a G error as a sawtooth of the whole period, with its fundamental at 47.7 Hz, and the code's rounding as a sawtooth of one LSB every 2^20 / G cycles, near 5 kHz, which gives about -40 dBc at 10 to 12 ps a code. The one tracking update at the carry inside the period is left out.

| Discrete path (`signoff sim signoff/rawtide.toml model --corner CORNER`, 2026-12-21 at 73e8912) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock from power-up at 18.25 (us) | 33.01 | 33.59 | 33.09 |
| lock from power-up at 18 + 2^-20 (us), row lock_time | 35.47 | 37.15 | 35.71 |
| worst spur (dBc), row frac_spur | -38.7 at 18 + 2^-20 (47.7 Hz) | -35.9 at 17 + 2^-20 (47.7 Hz) | -40.1 at 20 - 2^-20 (4.2 kHz) |
| worst of the 18 coherent words (dBc) | -44.0 at 18 + 4093/4096 | -36.6 at 16 + 4035/4096 | -40.2 at 18 + 2731/4096 |
| 16 + 3/4096, the word that set the row before (dBc) | -49.4 | -46.7 | -53.5 |

In those runs both rows are met at every corner, lock_time with 2.85 us of room at ss_hot and frac_spur with 5.9 dB. The README's results table gives both rows for the design as it stands, with the worst word at each corner. In the CI run of 4a089ac, before the move's rescaling and the schedule that balances the bbpd before gear B, they stood at 38.7 us at ss_hot and at -28.9 dBc at ff_cold (16 + 3/4096). The rescaling alone took that word to -31.2 dBc in the control reference around the same parameters, because calibration itself ended 3.3 codes short there (the failure note "Logic: calibration stalled on an unbalanced bbpd"). At ss_hot the worst words are still set by G, as scratch runs of the control reference around that run's parameters show: 17 + 2^-20 holds G 1.5 % over one period (93.56 against 92.18 codes), a sawtooth of 17.5 ps over its 21 ms, and 16 + 4035/4096 holds it 0.8 % over, whose 744.6 kHz fundamental sits near the loop's peaking. With the extracted pump the static phase error is 17.6, 37.9 and 20.2 ps at tt, ss_hot and ff_cold, and the bbpd balances 29, 46 and 32 trim steps from its preset, which is why the fast phase must come once G is near. A pump whose zero-charge offset were smaller would shorten that walk, though the rows do not need it now.

The plot below shows the sweep of 23 words from the model bench's runs in the CI run of 2026-12-23 on 1895ce7. Each near-integer word sits at its integer's frequency, so each integer carries a column of up to five points.

![Worst fractional spur of each word of the sweep, model from schematic decks and the extracted pump, CI run of 2026-12-23 on 1895ce7 at tt, ss_hot and ff_cold](plots/spur_sweep.png)

doc/plots/spur_sweep.py draws it from the three run folders' logs (build/signoff/rawtide/spec/model/CORNER after `make check`).

| CPU seconds, user and system | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole bench (/usr/bin/time around signoff sim, runs at 0570c3b) | 282 | 289 | 341 |
| the bench's own cpu_s in the CI run at 1941ffd | 246 | 273 | 353 |

The budget is 300 a corner, and ff_cold misses it by about a sixth.

## Temperature crossings

These runs were made before the ring's gate filter, so their jitter and spur figures are the first-cut ring's. The bandwidth and margin depend on the pump and the filter, which have not changed since.

The locked corners tie each process to one temperature, but the pump's current comes from the beta multiplier and follows temperature strongly, so we also ran the bench at the other temperature end within each process (`signoff sim signoff/rawtide.toml model --corner tt --at temp=-40,100`, `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=100`, 2026-12-21 at 18ec1ec). These runs are outside CI.

| Process and temperature | Icp (uA) | Bandwidth over N (MHz) | Least margin (deg) | Jitter (ps) | frac_spur (dBc) | lock_time (us) |
|---|---|---|---|---|---|---|
| ss, -40 C | 64.9 | 0.698 to 0.756 | 63.0 | 70.1 | -20.2 | 37.7 |
| tt, -40 C | 79.9 | 0.744 to 0.844 | 62.4 | 60.7 | -30.5 | 35.4 |
| tt, 100 C | 117.2 | 1.201 to 1.217 | 58.5 | 47.9 | -32.5 | 35.4 |
| ff, 100 C | 151.7 | 1.250 to 1.346 | 59.0 | 38.3 | -25.8 | 38.3 |

loop_bandwidth is missed at ss and -40 C (by 7 %), at tt and -40 C (by 0.8 %) and at ff and 100 C (by 1.2 %). Icp spans 2.34 over these runs while the ring's gain as a share of frequency hardly moves, so the bandwidth spans 1.93 against the row's window of 1.77, and no filter can meet both ends (the note Loop filter: the bandwidth leaves the row at the temperature crossings). The margin holds everywhere. The fix is a pump current that does not follow mobility with temperature, or the plan's pump current code. The lpf bench at the same four points (`signoff sim signoff/rawtide.toml lpf`, 2026-12-21, schematic) gives preset_us of 2.58 to 4.61 and hold_leak_pa of 1.8 to 6.6, so its rows hold there.

## Planted fault

tests/faults/lpf_c2_decimal.patch draws both halves of C2 146.3 um long in place of 14.63 um, a slipped decimal point. The [[fault]] in signoff/rawtide.toml names phase_margin as the row it breaks. In a scratch copy of commit 35151f3 with the patch applied, `signoff sim signoff/rawtide.toml model --corner tt` on 2026-12-21 gave 36.1 degrees of margin and 0.735 MHz of bandwidth, against 61.2 degrees and 0.966 to 1.000 MHz without it, so phase_margin and loop_bandwidth both fail.

## What the estimate leaves out

- The frozen circuits are operating points at each instant, not the large-signal trajectory, so a dynamic node's memory between instants is not there.
- vring is held in the frozen runs and in the V-to-I's AC run. The pole of vring's own node (its decoupling MIM against the ring's conductance, estimated far above the loop bandwidth) and the stages' noise that returns through vring are not in the estimate.
- The ring's impulse sensitivity and frozen noise come from N = 18.25's band and lock point and serve the other ratios as well. The edge fit of the kick run leaves 44 to 53 fs rms.
- The pump's OTA reaches vctrl only through charge sharing at the steering edges, which the static noise run does not see.
- The frozen-edge formula counts a stage driven by a slow input, such as the sharpener's first stage on the DTC's ramp, more than once over, so the reference figure is an upper estimate. The PFD's dn path is taken equal to its up path.
- Supply noise is not in the model.
