# Closed loop

The loop bench (`signoff sim signoff/rawtide.toml loop --corner tt`, command `python3 -m benches.loop`) closes the whole PLL in ngspice at N = 18, F = 0.25, which is 912.5 MHz from 50 MHz. At this word the accumulator runs 0.25, 0.5, 0.75, 0, so without the DTC the detector would see a sawtooth of 0.75 of a ring period (822 ps).

The logic in the deck is rawtide_ctrl, the whole of it, in d_cosim (Icarus). Its p, code, coarse, band, pump_enable and hold reach the core through the kit's sky130_fd_sc_hd__buf_2 cells of the IP top (spice/top.spice), and ref_clk, div_clk and bb_early come back through the same cells. bbtrim leaves the image too, but the top on main has no bbtrim pins yet, so those bits stay digital nodes. The deck builds its xtop line from the top's own port list, so the pins d_bbtrim0 to d_bbtrim6 are driven as soon as the top has them. The run's log must carry the image's start line, "rawtide_ctrl: Icarus image running", and the bench fails without it.

## From block runs to presets

The loop starts from calibrated codes, and those come from the model. We build the model's Parameters at the corner from block runs, run the model's own loop (model/discrete.py, with the bit-exact control reference) from power-up to lock and 300 cycles on, and take its state.

| Preset | From the model's locked loop | tt |
|---|---|---|
| band | the band search's choice | 8 |
| coarse, G | the calibration's result, G in Q8.8 | 2, 94.75 |
| bbtrim | the offset loop's result | 64 |
| vctrl, vtune, C1 node | the filter's state | 0.8045 V |
| static error | the mean detector error over its last 40 cycles | -0.39 ps |
| trim voltage | the pump deck's settled trim at the model's vctrl, interpolated | 0.909 V |

The tt column is from `make lock-tt` on 2026-12-21 at commit b01e528 (schematic). The Parameters come from one of two places:

- When benches/model.py has a function `extract_parameters(folder, log)` that returns the corner's Parameters and the pump's settled trim voltage at the 912.5 MHz lock point, the loop bench calls it. That is the model bench's extraction, which is not on main yet.
- Until then, the loop bench runs its own decks at the corner and says so in its log. They give the ring, the DTC, the pump and the filter. The divider delay (330 ps), reset pulse (313 ps), pump leakage (2 pA), vpreset (0.85 V), bbpd offset (0.02 ps), bbpd trim step (1 ps), bbpd jitter (0) and bias start-up (2 us) are typed tt figures, the same as in the model's tt parameter set, at every corner.

| Own deck | What it measures | Parameters |
|---|---|---|
| ring | the osc bench's fixture (the text of benches/osc.sp ahead of its control block) with our own runs: every band at 0.85 V, 5 periods each, then the band that the search keeps at 0.4, 0.625, 0.85, 1.075 and 1.3 V | band_curves; the other bands take the measured band's shape through their own 0.85 V point |
| dtc | the dtc bench's deck with coarse_only set, codes 0 and 127 at each coarse setting | dtc_delay_s, straight between those codes |
| pump | the pump bench's deck and its post script | icp_up_a, icp_dn_a at the lock voltage, and the trim voltage |
| filter | an AC current into vctrl of the lpf, with the bias cell and 0.33 pF of ring input on vtune | r1, c1, c2, r3, c3, fitted to the impedance and the transfer to vtune |

At tt the filter fit gave R1 14.00 kOhm, C1 61.85 pF, C2 2.103 pF, R3 10.00 kOhm and C3 with the ring 1.348 pF, and band 8 ran at 877.0 to 952.0 MHz over 0.4 to 1.3 V.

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

For example, at tt in the settling run the moved reference started at 68.7 ns, and the first pumped pair came out at -4.2 ps against a wanted -0.4 ps.

## Two runs

The whole transistor loop takes 1.1 to 1.8 CPU seconds a simulated nanosecond at tt, as the machine's load varies, so a run that settles from 200 ps would take hours a corner, and the bench uses the specification's two-run form. Each figure says which run made it.

The settling run has stand-ins for the ring, the divider and the output buffer, fitted to the ring's curve at the corner, and transistors for every other block, with the pump's trim loop running throughout. It starts at the model's lock point with the wanted error set to the model's static error, and has three parts:

1. A settling lead of 16 cycles. The model leaves out the detector's and pump's own static error, which is about 10 ps at tt, and the loop reaches it within some 16 cycles.
2. The lock window of 40 cycles, which gives freq_error_ppm (the divider's frequency over the window's 40 periods against 50 MHz), static_error_ps (the magnitude of the mean of div_out minus ref_dtc), settle_drift_ps (the change of the mean from the window's first 20 cycles to its last 20) and sawtooth_pp_ps.
3. The step window. The reference moves 200 ps later while it is low, and the detector error of the next 40 cycles, less the lock window's mean, is the step response.

The transistor run has every block as transistors. It starts at the model's lock point with the reference 200 ps late and runs ten pumped cycles. It gives cycle_count_errors (divider periods, from the lead-in's reference edge on, whose ring cycles differ from the modulator's ratio), correction_sign_errors (1 if vctrl moves the wrong way for the first pumped error) and power_mw (the mean supply power from the first pumped pair to the last divider edge, output buffer included).

The divider takes a new ratio with no latency: the p that the logic sets after a div_clk edge governs the period that edge opens (divider bench, and the failure note Divider: ratio latency with div_out at the first mod_out). The modulator's code for the next reference edge uses the accumulator after its add, so divider edge k + 1 comes a periods early and the DTC delays reference edge k + 1 by (1 - a) periods.

## Model agreement

step_error_pct compares the step response with the model's from the same start. The model's response is discrete.phase_step_response at the corner's Parameters, 200 ps from lock after the same 300 cycles, less the model's own static error. Both responses are averaged over blocks of 4 cycles, which takes out the sawtooth's pattern at F = 0.25, and

    step_error_pct = 100 x RMS(transistors - model) / RMS(transistors)

over the 10 averages. A model twice the transistors' response gives 100 %, and one of the wrong sign 200 %.

![Lock window and step at tt, schematic, settling run of make lock-tt on 2026-12-21](plots/lock_transient.png)

## The ring against its table

The transistor run measures its ring over 16 periods from 2 ns after the lead-in's reference edge and compares it with the ring curve at the preset vtune. The ring runs some 600 ppm faster at tt once the reference has started, with vtune unchanged, so a measurement before that edge reads low (failure note Loop: the ring measured before the reference ran read 600 ppm slow). Within 0.2 % of the curve the run goes on. Off by more than that, it stops at the end of the lead-in, which has then served as a probe, and starts once more from the vtune that the curve's gain gives, with one correction and no secant. The second start measures its ring in the same way and places the reference with it.

On main the osc fixture does not yet load the ring as the core does, and it measures with no reference running. At tt the ring ran 4284 ppm slower in the loop than the curve says, so the run started again, from 0.8529 V. The osc bench that loads the ring as the core does is on its way (branch ring). Once it lands the ring should come within 0.2 % and the second start should go, although the 600 ppm that the reference adds will stay unless the osc bench runs a reference clock too. Earlier forms of this bench placed the reference by a probe run and refined vtune by two more, and none of those is left.

## Figures

From `make lock-tt` on 2026-12-21 at commit b01e528, which runs `signoff sim signoff/rawtide.toml loop --corner tt`, schematic, at tt alone. ss_hot and ff_cold have not been run with this form of the bench. The form of 2026-12-20 gave 8.11 and 1.54 ppm and static errors of 24.5 and 3.4 ps there (CI run of 2026-12-20).

| Figure | Run | tt |
|---|---|---|
| Frequency error over the lock window (ppm), rows lock_typical and lock | settling | 0.85 |
| Static error (ps), row static_phase_error | settling | 9.95 |
| Drift of the mean across the lock window (ps), project row loop_settle_drift | settling | below 0.001 |
| Detector error peak to peak in the lock window (ps), project row loop_sawtooth | settling | 10.6 |
| First pumped error, wanted -0.4 (ps) | settling | -4.2 |
| First error after the step (ps) | settling | -204.2 |
| Step response against the model (%), row model_agreement | settling and model | 3.70 |
| Ring against its curve at the preset vtune (ppm) | transistor, first start | -4284 |
| Ring at the second start's vtune (ppm) | transistor | -28 |
| First pumped error, wanted -200 (ps) | transistor | -217.5 |
| Error at the tenth pumped cycle (ps) | transistor | -204.4 |
| Count errors in 12 divider periods, project row loop_cycle_count | transistor | 0 |
| vctrl change over the run (mV) | transistor | -12.8 |
| Correction of the wrong sign, project row loop_correction_sign | transistor | 0 |
| Supply power (mW), row power | transistor | 3.78 |

The transistor run's first pumped error is 17.5 ps off the wanted one although its ring is within 30 ppm, and we have not found why. The placement takes the DTC's delay between the lead-in edge's code and the first pumped edge's code as exact, which is one candidate. The CPU time of each run is in the CPU time notes.

## What the loop does not cover yet

- The core on main has no bbtrim pins, so the offset loop runs in the logic but moves nothing in the bbpd.
- Until the model bench's extraction lands, eight of the model's parameters are typed tt figures at every corner, and the model's static error leaves out the detector's own, which the settling lead absorbs.
- The swap runs (Loop swap runs, `make loop-swaps`) were made with the bench's form of 2026-12-20 and have not been run with this one.
