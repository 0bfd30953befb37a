# Logic

rawtide_ctrl is the PLL's whole digital side: the modulator and DTC code, the bbpd offset loop, the sign-LMS on the DTC gain G, the band search, the start-up sequencer, the lock detector and the register block. It runs on two clocks. div_clk (the divider's output, 40 to 62 MHz) carries everything that must act on each divider edge: the modulator, the DTC code, the bbpd trim and the LMS. ref_clk (50 MHz, from refbuf ahead of the DTC) carries the register port, the sequencer, the band search, the lock detector and the ring's bypass. The Python model holds a bit-exact reference of everything below (the model's control reference), and the logic bench compares the two on every clock edge, so every rule here is written down to the bit.

Every register is updated on the rising edge of its clock. A rule that reads a register reads the value it held just before that edge, and its result is the value held after it. Every flop has an asynchronous reset. rst_n is asserted into both domains at once and released in each through two flops, so a domain leaves reset at its second rising edge after rst_n rises.

## Ports

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| rst_n | in | 1 | async | reset, active low, released through a synchronizer in each domain |
| ref_clk | in | 1 | | reference clock from refbuf |
| div_clk | in | 1 | | divider output |
| bb_early | in | 1 | div_clk | bbpd decision, retimed inside the bbpd on the falling edge of ref_clk; 1 when the divider edge came before ref_dtc |
| reg_addr | in | 3 | ref_clk | register address |
| reg_wdata | in | 32 | ref_clk | write data |
| reg_write | in | 1 | ref_clk | write strobe, one cycle |
| reg_rdata | out | 32 | ref_clk | read data of reg_addr, combinational |
| p | out | 4 | div_clk | divider ratio minus 16 |
| code | out | 7 | div_clk | DTC fine code |
| coarse | out | 2 | div_clk | DTC coarse range, higher is longer |
| bbtrim | out | 7 | div_clk | bbpd delay trim on its ref_dtc input, higher is later |
| band | out | 4 | ref_clk | ring band, higher is faster |
| pump_enable | out | 1 | ref_clk | pump currents into vctrl |
| hold | out | 1 | ref_clk | filter preset switch closed (vctrl at vpreset) |
| ring_bypass | out | 1 | ref_clk | the ring's gate-filter bypass closed (filter shorted), 1 from reset |
| lock | out | 1 | ref_clk | lock flag, dropped at once when the reference stops |

bbtrim has seven bits, not six. Six bits cannot give both a span of +-60 ps and steps of 1.5 ps (63 steps of 1.5 ps are only 94.5 ps), and the offset loop needs both.

p and code are decoded from registers. The other outputs are registers, except lock (below).

## Registers

The register port is synchronous to ref_clk. A write takes effect at the ref_clk edge that samples reg_write.

| Address | Name | Bits | Reset | Contents |
|---|---|---|---|---|
| 0 | FREQ | [24:20] N, [19:0] F | N = 18, F = 0x40000 | ratio N + F/2^20 (912.5 MHz at reset) |
| 1 | CTRL | see below | 0x0000000B | enable, calibration and overrides |
| 2 | STATUS | see below | | read only |
| 3 | GAIN | [15:0] G | | read only, G in Q8.8 |

Other addresses read as zero and ignore writes. Bits 31:25 of FREQ and 31:28 of CTRL are ignored on a write and read as zero.

| CTRL bits | Field | Meaning |
|---|---|---|
| 0 | enable | 0 holds the sequencer off (pump off, hold on) |
| 1 | cal_enable | 0 holds G and bbtrim at their presets, and skips calibration |
| 3:2 | lms_step | tracking step of G, 2^lms_step LSBs of Q8.8 |
| 4 | band_override | 1 skips the search and uses band_value |
| 8:5 | band_value | |
| 9 | coarse_override | 1 uses coarse_value in place of the coarse table |
| 11:10 | coarse_value | |
| 19:12 | gain_preset | integer preset of G; 0 takes the gain table |
| 20 | bbtrim_override | 1 holds bbtrim at bbtrim_value |
| 27:21 | bbtrim_value | |

| STATUS bits | Field |
|---|---|
| 0 | lock |
| 1 | loss_of_lock, sticky |
| 2 | cal_done |
| 3 | cal_error, sticky |
| 4 | search_fail, sticky |
| 8:5 | band |
| 10:9 | coarse |
| 17:11 | bbtrim |
| 25:18 | G, integer part |
| 29:26 | sequencer state |
| 31:30 | band retries used |

STATUS lock is the ref_clk domain's lock AND NOT ref_lost, with ref_lost taken through a two-flop synchronizer, so it follows the pin a few cycles late. The sticky bits are cleared by reset and by a FREQ write, and by nothing else. STATUS fields from the div_clk domain (coarse, bbtrim, G, cal_done and cal_error, and GAIN) are published through the snapshot handshake below, so a read never sees a torn value; they may be a few cycles old. A FREQ write must show at once, so STATUS masks cal_done and cal_error from the write until the edge that enters CAL, and all four flags read as zero from the cycle after the write. By then the div_clk domain has held its own flags at zero for hundreds of cycles (Crossings), so the snapshot is clear too.

A FREQ word outside 16.0 to 20.0 is saturated to the nearer end (N < 16 gives 16.0; N = 20 with F > 0, or N > 20, gives 20.0) before it is stored, so FREQ reads back the saturated word.

## Modulator and DTC code

On every rising edge of div_clk the 20-bit accumulator adds F. A carry asks for N + 1 in the divider period that this edge begins, because the divider takes a new ratio with no latency, so p = N - 16 + carry, decoded from the registered carry. Divider edge k + 1 then comes a output periods early, where a is the accumulator after the add at edge k, and the DTC delays reference edge k + 1 by (1 - a) of a period:

    code = clamp( (G * (2^20 - acc) + 2^27) >> 28 , 0, 127 )

G is unsigned Q8.8 (16 bits), acc the registered accumulator, and the product is 36 bits wide. There is no offset term. When the active word has F = 0 the accumulator is held at zero, so code = G rounded. Only the top clamp can act, because G never exceeds G_MAX: at G_MAX and acc = 0 the rounded value is 128, which gives 127.

The active word (N, F) is a div_clk register loaded by the settings handshake (Crossings). A word loaded at an edge gives p its N from that edge, while the add at that edge still uses the previous F and the previous F = 0 test. From the next edge on the new F is added. The accumulator is not cleared when the word changes.

For example, at N = 18, F = 0.25 and G = 95.0 the accumulator runs 0.25, 0.5, 0.75, 0, so the codes are 71, 48, 24, 95 and p is 2, 2, 2, 3.

## bbpd offset loop and sign-LMS

Both loops run on div_clk and read bb_early at the rising edge. bb_early at edge j is the bbpd's verdict on the pair of edges that edge j - 1 opened, and the code of that reference edge came from the accumulator value computed at edge j - 2. So each update pairs bb_early with the judged value a_j = acc(j - 2), the value held one update before the present register contents. We call s_j = 1 when a_j >= 1/2 (bit 19 set), else 0, and a jump when a_j and a_(j-1) differ by 1/2 or more (|a_j - a_(j-1)| >= 2^19 on the 20-bit values), which is where the code steps by about a whole period. The two delayed copies of the accumulator (a_j and a_(j-1)) are registers that follow it on every edge, in every state, and start at zero after reset.

The div_clk domain is in one of three modes, set by two levels from the sequencer (Crossings). It calibrates from calibration start until the end of the step schedule, tracks while the tracking level is high and the calibration level is low, and is idle otherwise. Calibration starts at the first div_clk edge at which the synchronized calibration level (high in CAL) is seen high. At that edge bbtrim, the offset loop's counts, the both-signs counts, the step schedule, the coarse move and restart counts and the clamp count are preset and cal_done is cleared, and no update is made. coarse and G are left alone there, because they took their presets before the loop closed (Coarse and gain tables), so calibration starts from those. Calibration also ends, with no further update, if the calibration level falls first. An update is a later div_clk edge in calibration or tracking while cal_enable is 1. G, coarse and bbtrim hold in idle, apart from the preset load and bbtrim_override.

The offset loop moves the bbpd's own decision point onto the loop's lock point, so that bb_early is balanced on average. It has a slow phase and a fast one. In the slow phase a 5-bit signed count adds +1 for bb_early = 1 and -1 for 0; at +8 bbtrim moves down one step and at -8 up one step, and the count returns to 0. The fast phase lasts 64 updates, in each of which bbtrim moves one step, down when bb_early is 1 and up when it is 0. It starts at the update after gear A's first pass ends (Step schedule), so a calibration runs slow, fast, then slow again, and tracking runs slow. bbtrim saturates at 0 and 127 and is preset to 64 at the start of every calibration (or to bbtrim_value under override, which also stops the loop). The loop runs in calibration and in tracking. Under bbtrim_override, bbtrim is loaded with bbtrim_value at every edge in every mode, and such edges do not count as updates of the offset loop.

The fast phase waits for G to come near because its speed depends on it. A G that is far off leaves a sawtooth of several hundred picoseconds at the bbpd, so bb_early stays close to balanced even with the decision point tens of picoseconds away, and a walk of 64 steps then moves bbtrim by only a few. With the earlier schedule, which ran the fast phase at calibration start, the control reference around the model bench's ff_cold parameters (scratch runs, 2026-12-21, parameters from `signoff sim signoff/rawtide.toml model --corner ff_cold` at 4a089ac) preset G 43 codes short of the period at 16 + 3/4096 (the tt tables' 68.0 against 111) and ended the fast phase 23 steps short of the balance. Gear A then stalled where the sawtooth's span fell to the bbpd's offset, and gear B passed with G 3.3 codes short (the failure note "Logic: calibration stalled on an unbalanced bbpd").

The sign-LMS moves G by a step mu (in Q8.8 LSBs):

    G = G + mu   when bb_early == s_j
    G = G - mu   otherwise

If the DTC's delay for one period of code is too long (G too high), the error grows with a, so edges with a >= 1/2 come late and bb_early is 0 there, and G falls. No update of G is made while the offset loop is in its fast phase. Under bbtrim_override the loop makes no fast updates, and the LMS does not wait. In the fast phase bbtrim moves a step at every update, so bb_early mostly follows that walk and hardly correlates with s. The LMS would see its updates go both ways whatever G's error, and G would move by about half of what the schedule expects. Outside the fast phase an update is made only when it is enabled:

- during calibration, and in tracking for a word that is not near-integer, when s has taken both values within the last 255 updates: two saturating 8-bit counts hold the updates since each value was last seen. At every update the count of s_j is set to 0 and the other count is incremented (stopping at 255), and the update is enabled when both counts are below 255 after this. The counts run through the fast phase too, and both are set to 255 at the start of calibration, so the first update or two of a calibration are not enabled.
- in tracking for a near-integer word, only on a jump, where the code steps by a whole period and the loop has not yet moved.

We call an enabled update a raise when bb_early == s_j and a fall otherwise. Near-integer refers to the requested word (Sequencer), and F here is the active word's.

### Step schedule

The schedule starts at calibration start and has two gears, the first of them run in two passes around the offset loop's fast phase:

| Part | Step of G | Enabled updates | Ends |
|---|---|---|---|
| gear A, first pass | 192 LSBs (3/4 code) | 64 or more | at the first update, from the 64th on, after which its last 32 hold at least 12 raises and 12 falls |
| fast phase of the offset loop | none | 64 updates | |
| gear A, second pass | 64 LSBs (1/4 code) | 32 or more | as the first pass, from its 32nd update on |
| gear B | 16 LSBs | exactly 128 | |

After calibration the step is 2^lms_step LSBs. The shortest schedule is 64 + 64 + 32 + 128 = 288 updates from calibration start (5.8 us at 50 MHz), and its first pass alone can move G by 48 codes, most of G's range. A preset further off keeps the first pass going until G is near. The first pass's large step is what brings G near quickly from the tt tables' presets at the other corners (35 to 43 codes off at ss_hot and ff_cold), its minimum of 64 rides out the loop's settling after ACQUIRE (a mean detector error of 133 ps at calibration start at ss_hot, which holds bb_early one way), and the second pass takes G the last few codes once the bbpd is balanced.

Gear A's last 32 directions are held in a 32-bit shift register, with a 6-bit count of the raises in it. The register shifts at every enabled update of either pass of gear A and is cleared only by reset. It needs no clearing between passes or at a restart, because each pass is judged from its 32nd update or later, by which time all 32 entries are its own.

Gear B has converged when at least 32 of its 128 updates were raises and at least 32 were falls, the 128th included. A balanced gear A proves little on its own: a bb_early that is offset, or that follows a loop still settling, gives updates both ways at any G. Gear B, with its smaller step, leans one way while G is still on its way. For example, a gear B of 121 raises and 7 falls has not converged, while one of 75 and 53 has.

The schedule restarts from gear A's first pass, with G, coarse, bbtrim, the offset loop and the both-signs counts as they stand, when gear B has not converged, and when a pass of gear A reaches 320 updates without the balance above. 320 updates of a quarter code span the whole of G_MIN to G_MAX with 64 to spare, so a pass that reaches its cap is stuck at a clamp that cannot move. A restart runs the fast phase again after its first pass. A calibration allows three restarts, counted apart from the coarse moves below. When none is left, a schedule that would restart ends the calibration instead, with cal_done low.

For example, from a preset of 66.0 against a DTC that needs 118.8, with a bbpd that has no noise (the directed test's), the first pass raises G for 72 updates, then goes both ways, and ends at its 93rd update. After the fast phase the second pass ends at its 32nd, and gear B converges with no restart, at 118.75.

At F = 0 G is never updated. Every update outside the fast phase counts as an enabled update of the schedule, the passes of gear A end at their 64th and 32nd and gear B at its 128th, so calibration ends after 288 updates with cal_done set.

### Clamps, coarse moves and the flags

G is clamped to G_MIN = 64.0 and G_MAX = 127 + 255/256. An update that would leave that range leaves G at the clamp. We call such an update a clamp, and an update that lands exactly on G_MIN or G_MAX is not one. During calibration, a clamp moves the coarse range one step toward the side that frees G (up at G_MAX, down at G_MIN), if G also sat at a clamp after each of the three enabled updates before it (the clamp count below is 3 or more), the coarse setting can move (up below 3, down above 0) and fewer than three moves have been made in this calibration. It then presets G from the gain table for the new setting (the table, even when gain_preset is set) and restarts the step schedule from gear A. The tables often preset G at G_MIN, and the first updates of a calibration can go the wrong way while the loop settles from ACQUIRE, so a move on the first clamp made an irreversible coarse step from one wrong update (the failure note "Logic: one update from a preset at G_MIN moved coarse"). At the end of a schedule whose gear B converged, G must also lie in the drift window, 72.0 to 120.0 inclusive, so that a DTC that drifts with temperature after lock still has room. Outside it the same coarse move is made (up above 120.0, down below 72.0), under the same limit of three moves, and the schedule starts again from gear A. The window is judged on G after gear B's 128th update, and not at F = 0. A move changes only coarse, G, the move count and the schedule, while bbtrim, the offset loop and the both-signs counts go on, and it does not count as a restart. A gear B that converged outside the window where no move can be made ends the calibration as it stands.

Because restarts take no moves, a reference whose output period no coarse setting spans walks coarse to the longest setting. For example, from coarse 1 with G 101.0, every fourth clamp in a row at G_MAX moves coarse up, to 2 and then to 3, where G climbs to G_MAX once more and gear A's first pass runs to its cap four times (three restarts). No coarse move is ever made outside calibration, because it would move the reference edge by some 150 ps, and coarse_override does not stop a move during calibration.

cal_error is set when G has sat at a clamp for 1024 consecutive enabled updates, in calibration or tracking: a count of enabled updates after which G equals G_MIN or G_MAX, set to 0 by an enabled update after which it does not and at calibration start, and cal_error is set at the update that brings it to 1024. cal_done is set at the end of calibration when gear B converged and G is off its clamps (neither G_MIN nor G_MAX), and for F = 0 at the end of the (G-free) calibration.

With cal_enable at 0 a calibration ends at the edge it starts, after loading its presets, and cal_done stays 0. Clearing cal_enable during a calibration ends it at the next edge where it stands. No update is made while cal_enable is 0, so G and bbtrim keep their values. With cal_enable at 0 throughout, those are G's preset from PRESET and bbtrim's from calibration start.

### The move back to the requested word

A near-integer word is calibrated 1/8 away (Sequencer), so G at the end of calibration is one output period at the calibration word, W_cal = W + 2^17 (W - 2^17 when that would pass 20.0), with W = N * 2^20 + F the requested word. The DTC's full scale is one output period, so at W the code needs G W_cal / W, which is G (1 + 1/(8 N)) or so: 0.78 % more at 16 + 3/4096, about 0.9 code. We make that correction once, when the word moves back. The settings bundle carries a move flag, set while the sequencer is in MOVE, and the first div_clk edge that holds it (the edge after the copy, with cal_enable 1) starts a restoring division of G 2^18 by W, nine edges of one bit each, from a remainder of G 2^9. At the ninth edge G takes

    G = G + ((q + 1) >> 1)   calibrated above (W + 2^17 <= 20 * 2^20)
    G = G - ((q + 1) >> 1)   calibrated below

where q = floor(G 2^18 / W), so the change is G 2^17 / W rounded half up, with G held at G_MIN and G_MAX. The division is dropped, and G left as it was, when the move flag falls before the ninth edge. For example, 102.0 calibrated at 18.125 + 2^-20 becomes 102.708 (26293 LSBs) at 18 + 2^-20, and 90.0 calibrated at 19.875 - 2^-20 becomes 89.438 at 20 - 2^-20.

Tracking at a near-integer word then updates G only where the code steps by a whole period, once in every 1/F cycles or so (1365 at 16 + 3/4096), so a step of 4 LSBs would take milliseconds to remove what the calibration left. The first 8 enabled tracking updates after the rescaling step by 16 LSBs (a count set at the ninth edge, cleared at calibration start), and the later ones by 2^lms_step.

## Coarse and gain tables

The coarse setting comes from a table indexed by the band code and N - 16 (coarse_value under override), and G from a table indexed by the coarse setting and N - 16 (gain_preset under CTRL, when not zero). An integer preset v becomes G = v.0, or 64.0 when v < 64 and G_MAX when v > 127. The tables hold the tt characterisation of the ring and DTC; the clamp and window rules above correct them at other corners. At reset G = 95.0, coarse = 2, bbtrim = 64 and band = 8.

We load coarse and G while the loop is still open, once the band is known and the word to calibrate at is running. The sequencer passes through PRESET before every loop closing (Sequencer), and the settings bundle carries a preset flag that is set while it is there (Crossings). At every div_clk edge at which the bundle held in the div_clk domain has the flag set, coarse and G are loaded from the tables with that bundle's band, N and CTRL fields, and the load wins over any update at the same edge. N is that of the active word, which for a near-integer word is the calibration word. The loop then closes with the DTC where calibration will start, and ACQUIRE absorbs the step in its mean delay along with the rest of the acquisition. A CTRL write of coarse_override, coarse_value or gain_preset made after the load takes effect at the next PRESET (after a FREQ write or a band retry).

The step is large. At 18.25 the tables give coarse 1 and G 101.0 for band 8, against coarse 2 and 95.0 at reset, which moves the DTC's mean delay by 594 ps with the plant's tt DTC. Loaded at calibration start instead, it hit a loop that had already acquired, and the offset loop's fast phase followed the loop back instead of finding its balance (the failure note "Logic: DTC presets loaded after the loop had closed").

Their contents are the RTL's parameters COARSE_TABLE and GAIN_TABLE in rtl/rawtide_tables.svh, and the model's control reference and the RTL tests read the same values from that file with one parser. Each table is a packed vector with ascending bit numbers, written as one concatenation in row order, one row a line: COARSE_TABLE holds 16 rows (band 0 to 15) of five 2-bit elements (N - 16 = 0 to 4), each written as 2'dV, and GAIN_TABLE holds 4 rows (coarse 0 to 3) of five 8-bit elements, each written as 8'dV. Element [row][column] is NAME[(row * 5 + column) * WIDTH +: WIDTH]. This form is used because Icarus 13 does not accept array parameters.

## Band search

The search runs with hold on (vctrl at vpreset, 0.85 V) and the pump off, while the pump's trim settles on its own. The modulator runs the requested word throughout. A free-running 10-bit count of div_clk edges, kept in Gray code, is synchronized into ref_clk by two flops; a count window is the difference of the synchronized value at its two ends, in ref_clk cycles, taken modulo 1024.

The search is a binary search over the four band bits from the top, starting from an empty result with trial band 8. Each step sets the trial band, waits 4 ref_clk cycles, and counts div_clk over 64 ref_clk cycles: the band is set at the step's first edge, and the synchronized count is sampled at the 4th and the 68th edge after it, where the next step's trial band is set. The trial bit is kept when the count is 64 or less (the ring is not faster than the target), so the search ends at the fastest band that is not too fast. Then the two bracketing bands, that band and the next faster one (unless it is 15), are each counted over 256 cycles after the same 4-cycle wait, the slower first, and the one whose count is nearer 256 (smaller |count - 256|) is kept (the slower one on a tie). The whole search takes 792 ref_clk cycles, 15.8 us (4 steps of 68 and 2 counts of 260). A binary search that ends at band 15 has no faster band to compare, so band 15 is kept at once and the search takes 272 cycles.

For example, at 912.5 MHz (N = 18, F = 0.25), if bands 7 and 8 run at 894 and 947 MHz with hold on, the target count is 64 and band 8 gives 66 in 64 cycles, so its bit is dropped, while bands 4, 6 and 7 are kept. The final counts are about 251 for band 7 and 266 for band 8, so band 7 is kept.

## Sequencer

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| OFF | 0 | hold, pump off | enable is 1 |
| BIAS | 1 | hold, pump off | 100 cycles (2 us, bias start-up) |
| SEARCH | 2 | hold, pump off | the binary search is done (skipped under band override) |
| COMPARE | 3 | hold, pump off | the two 256-cycle counts are done |
| PRESET | 4 | hold, pump off | the settings are delivered, and after a band retry 128 cycles have passed; FAIL at the 256th cycle without them |
| ACQUIRE | 5 | pump on | 200 cycles; a retry if the edge count leaves +-4 |
| CAL | 6 | pump on | the div_clk domain reports the step schedule done; a retry if the edge count leaves +-4 |
| MOVE | 7 | pump on | 120 cycles after the requested word is sent (near-integer words only); a retry as in CAL |
| LOCKWAIT | 8 | pump on | a 256-cycle lock window passes; a retry as in CAL, or after 1024 cycles without a window |
| LOCKED | 9 | pump on, lock | a loss of lock (to SEARCH), a FREQ write, or enable cleared |
| FAIL | 10 | pump on | a FREQ write, or enable cleared |

A state that lasts W cycles is left at the W-th edge after the edge that entered it. hold, pump_enable and the two levels to div_clk are registers that change at the same edge as the state. A search that ends goes from COMPARE to PRESET, or from SEARCH when it ends at band 15, and under band override the sequencer goes to PRESET where the search would start, with band = band_value. A band retry goes from ACQUIRE, CAL, MOVE or LOCKWAIT to PRESET (Edge counter and lock). The retry count is cleared where a search starts (or would start, under band override).

Every state ends. OFF, LOCKED and FAIL are left by the register port or by a loss, and FAIL is flagged by search_fail. Every other state is bounded by a count of ref_clk cycles or by the edge count D, which a stopped div_clk drives past +-4 within 5 cycles of the loop closing. CAL's schedule is bounded in the div_clk domain (three restarts and three coarse moves at most, each pass of gear A at most 320 updates). A loop whose D never drifts but never holds a window is retried after 1024 cycles of LOCKWAIT, four windows' worth, and a PRESET whose settings never arrive (a div_clk that has stopped) ends in FAIL after 256.

PRESET is left at the first edge at which the settings are delivered, which means that the bundle the sender would form is the one it holds and its ack has come back. The div_clk domain then holds the preset flag with the band and word that the presets need. After a band retry (retry count not zero) that edge must also be the 128th after the one that entered PRESET or later, which gives vctrl its time at vpreset. After a search or under band override PRESET takes 6 cycles with div_clk near 50 MHz: the launch, two flops to div_clk, the copy and two flops back.

A FREQ write clears lock and cal_done, takes the new word whole, and restarts at SEARCH (the bias is already up), so that 0.8 GHz to 1.0 GHz and back relocks as after power-up. It acts at the edge that samples it, in every state from SEARCH to FAIL, including SEARCH itself, which starts again. In OFF and BIAS a FREQ write only changes the word and clears the sticky bits. Clearing enable returns to OFF at once, and setting it again starts at BIAS. The sequencer reads enable from the CTRL register, so it acts at the edge after the write.

A word within 1/64 of an integer but not on it (F < 2^14 or F > 2^20 - 2^14, F not 0) is calibrated at the ratio plus 1/8 (2^17 added to N * 2^20 + F), or minus 1/8 when plus would pass 20.0. The modulator runs that calibration word from the first PRESET to the end of CAL (while the sequencer is in PRESET, ACQUIRE or CAL), so that the presets are taken at its N and a band retry does not swing the divider back to the requested word and out again, then the requested word is sent and MOVE waits for the loop to settle there before the lock window starts. MOVE counts the edges at which the word held by the settings handshake's sender is the requested word, and leaves at the 120th, so it lasts 121 cycles when the sender is free. G is rescaled to the requested word in the first 10 div_clk edges of the move (The move back to the requested word). Lock is never asserted at the calibration word. In CAL and MOVE the G tracking is off; it starts with LOCKWAIT. For example, 18 + 2^-20 is calibrated at 18.125 + 2^-20, and 19.99 at 19.865.

The move is a frequency step of 1/8 of the reference (6.25 MHz), and the loop's zero at about 175 kHz makes the last of it slow. In the control reference around the model's plants (scratch runs, 2026-12-21, model parameters from this branch's bench runs), the output 200 cycles before lock at 18 + 2^-20 was off by 3.5 ppm at tt, 11.3 ppm at ss_hot and 0.1 ppm at ff_cold with MOVE at 120 cycles, against 25.5, 44.0 and 6.5 ppm at 50 cycles (the failure note "Logic: a short move locked before the loop had settled"). 120 cycles keep the output within the specification's 20 ppm when lock is asserted, with room at ss_hot.

## The ring's gate-filter bypass

ring_bypass closes the ring's gate-filter bypass, so that the ring's fixed share follows its reference at once while the supply and bias come up. It reaches the vco cell's bypass input through pin d_ring_bypass of rawtide_top and its sky130_fd_sc_hd__buf_2, as the other outputs reach the core. Inside the cell a second bypass, on a supply-ramp timer, can only keep the filter shorted longer, after a fast ramp (Ring oscillator notes, Power-up bypass). It is a ref_clk register, set by reset (asynchronously, with the other flops) and cleared at the 164th ref_clk edge after the ref_clk domain leaves reset (BYPASS_RELEASE_CYCLES = BIAS_CYCLES + SEARCH_CYCLES, 3.28 us), by a count of its own that runs whatever the sequencer does. Nothing but a reset sets it again: a FREQ write, a band retry, a loss of lock or enable cleared leaves it open, and a FREQ write before the release does not move the release. With the sequencer leaving OFF at the first edge, BIAS ends at the 101st, and the first binary step counts div_clk from the 105th to the 169th edge, so the bypass opens 5 cycles before the first count ends. The filter then holds the value that the bypass set, and the ring keeps its frequency.

## Edge counter and lock

From the cycle the loop closes (the first cycle of ACQUIRE) the ref_clk domain keeps D, the number of ref_clk edges minus the number of synchronized div_clk edges, as a signed 10-bit count. D is reset only when the loop closes again after a FREQ write or a band retry, so the open-loop search never counts toward loss of lock. Because div_clk lags ref_clk by the DTC's delay in lock (0.3 to 2 ns), far from the synchronizer's sampling edge, D is constant in lock. D is set to 0 at every edge that enters ACQUIRE, and at every edge in ACQUIRE through FAIL it adds 1 minus the advance of the synchronized count since the previous edge, in 10-bit two's complement. Differences of D below are taken in the same arithmetic.

From ACQUIRE through LOCKWAIT, D leaving +-4 (D > 4 or D < -4, at any edge) means the band cannot hold the word: the band moves one step in the drift's direction (up when D > 0, the divider being slow, and stopping at 0 and 15), the loop reopens through PRESET, and closes again. A LOCKWAIT that reaches its 1024th cycle without a window is retried the same way, with the band left where it is when D is 0. After two retries a third sets search_fail and the sequencer waits in FAIL with the loop closed. For example, with every band 1.5 % too slow for 912.5 MHz the search ends at band 15, ACQUIRE passes with D at 3, and D passes 4 early in CAL, so after three closings the sequencer is in FAIL 1504 cycles after reset (the logic bench's frequency_offset_no_lock).

A lock window is 256 cycles in which D stays within +-1 of its value at the window's start. A window starts at the edge that enters LOCKWAIT, with the D held there. At each later edge in LOCKWAIT, a D more than 1 from the window's value starts a new window at that edge with that D. Otherwise, at the 256th edge after the window's start, LOCKWAIT asserts lock and records D_lock, the D held at that edge. In LOCKED, loss_of_lock is set (and lock drops) when D moves 2 or more from D_lock, at the edge that sees it, or differs from D_lock at 8 consecutive edges, at the 8th. The same edge starts the search again, as a FREQ write does, with the retry count cleared and loss_of_lock left set (it is sticky), and D is not counted again until the loop closes. cal_done keeps the last calibration's value until the next one starts. A 1.5% frequency error moves D by about four counts in a window, so it never locks.

A healthy lock never moves D, because a count is only gained or lost when the divider edge crosses the ref_clk edge that samples it, and that takes a phase move of at least the DTC's delay. A D that leaves D_lock by one and stays there is a cycle slip. A D that leaves and comes back matters as much to the converter. When a reference edge is lost at some accumulator values (1/2 at 18.25, for example), the loop does not slip but walks the output back a whole reference period (20 ns), and D returns to D_lock at the end of the walk, 13 to 18 cycles later in the control reference around the tt plant (the Logic bench notes, What the cases showed about the design). We flag a departure at its 8th edge, which catches the shortest of those walks 5 cycles early and still rides out a count sampled a cycle late.

The reference stopping freezes the ref_clk domain, so the div_clk domain watches it: a toggle flop on ref_clk is synchronized into div_clk, and after 8 div_clk cycles without a change ref_lost is set. ref_lost is cleared after the synchronized toggle has changed 8 times, so that it outlasts the ref_clk domain's reaction below. The lock pin is the ref_clk domain's lock AND NOT ref_lost, so it drops while the reference is stopped. Every time ref_lost is set the div_clk domain flips a loss toggle, and the ref_clk domain, once it runs again and sees the toggle change, clears its lock. Loss of lock means that lock was held and lost, so the change sets loss_of_lock, and starts the search again, only when it is seen in LOCKED with lock asserted. Anywhere else it only holds lock low. At power-up, for example, div_clk can run for more than 8 cycles before the reference starts, and the watchdog sets ref_lost, but STATUS reports no loss. A lock window that passes at the edge that sees the change waits one more edge, so that LOCKED is never entered with lock low.

## Crossings

Every crossing is a two-flop synchronizer in the receiving domain, fed from a register. Single levels cross as they are: the calibration level (CAL) and the tracking level (LOCKWAIT and LOCKED) into div_clk, and the end of the step schedule, ref_lost and the loss toggle into ref_clk. The end of the schedule is a div_clk register set when calibration ends and cleared while the synchronized calibration level is low, so CAL cannot see the end of an earlier calibration. Words cross by a toggle handshake. The sender holds the bundle in a register and toggles req; when the receiver's synchronized req differs from the value it last acted on, it copies the bundle at that edge and toggles ack back; the sender sends nothing new until the synchronized ack has come back (equals req), so no half-written word reaches the modulator. Two bundles cross this way:

- to div_clk, the settings: the active word (N, F), whether the requested word is near-integer, the band, CTRL's cal_enable, lms_step, coarse_override, coarse_value, gain_preset, bbtrim_override and bbtrim_value, a flag that is set by a FREQ write and cleared at the edge that enters CAL, the move flag, set while the sequencer is in MOVE, and the preset flag, set while it is in PRESET. The div_clk domain loads coarse and G from the tables with these while the preset flag it holds is set, and holds cal_done, cal_error and the clamp count at zero while the FREQ write flag it holds is set. The sender launches at every edge where the bundle it would send differs from the one it holds and the last one has been acknowledged. The bundle is formed from the registers before the edge, so the calibration word, for example, is launched at the edge after the one that enters PRESET.
- to ref_clk: the STATUS snapshot of G, coarse, bbtrim, cal_done and cal_error, republished every time the last one has been acknowledged.

Both ends of a handshake start from the reset values, so the settings cross only when something changes, while the snapshot is republished from the start. The div_clk edge count crosses in Gray code.

## Constants

| Constant | Value |
|---|---|
| BIAS_CYCLES | 100 |
| SEARCH_SETTLE | 4 |
| SEARCH_CYCLES, COMPARE_CYCLES | 64, 256 |
| RETRY_PRESET_CYCLES, PRESET_LIMIT_CYCLES | 128, 256 |
| ACQUIRE_CYCLES, ACQUIRE_LIMIT | 200, 4 |
| LOCK_LIMIT_CYCLES | 1024 |
| MAX_RETRIES | 2 |
| BYPASS_RELEASE_CYCLES | 164 |
| FAST_TRIM_UPDATES, TRIM_COUNT_LIMIT | 64, 8 |
| GEAR_A_FIRST_STEP, GEAR_A_FIRST_MIN_UPDATES | 192 LSB, 64 |
| GEAR_A_STEP, GEAR_A_MIN_UPDATES, GEAR_A_MAX_UPDATES | 64 LSB, 32, 320 |
| GEAR_A_WINDOW, GEAR_A_SHARE | 32 updates, 12 each way |
| GEAR_B_STEP, GEAR_B_UPDATES, GEAR_B_SHARE | 16 LSB, 128, 32 each way |
| G_MIN, G_MAX, drift window | 64.0, 127.996, 72.0 to 120.0 |
| MAX_COARSE_MOVES, MAX_RESTARTS | 3, 3 |
| CLAMP_ERROR_UPDATES, CLAMP_MOVE_UPDATES | 1024, 4 |
| MOVE_CYCLES, SCALE_STEPS | 120, 9 |
| TRACK_COARSE_STEP, TRACK_COARSE_UPDATES | 16 LSB, 8 |
| LOCK_WINDOW, LOCK_TOLERANCE | 256, 1 |
| LOSS_LIMIT, SLIP_CYCLES | 2, 8 |
| REF_LOST_CYCLES | 8 |

Power-up to lock is about 2 + 15.8 + 0.1 + 4 + 5.8 + 5.1 = 33 us at an ordinary word, and 2.4 us more at a near-integer word (the model's lock_time), with the shortest step schedule. The RTL around an ideal ring stand-in, with no analog model (`vvp -n build/rtl/rawtide_ctrl_tb.vvp +scenario=search` and `+scenario=near_integer`, Icarus, 2026-12-21), asserted lock 1648 ref_clk cycles after the sequencer left OFF at 912.5 MHz (33.0 us), and 1770 at 18 + 2^-20. The model's lock times at the three corners are in the Phase-domain model notes.
