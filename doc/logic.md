# Logic

rawtide_ctrl is the PLL's whole digital side: the modulator and DTC code, the bbpd offset loop, the sign-LMS on the DTC gain G, the band search, the start-up sequencer, the lock detector and the register block. It runs on two clocks. div_clk (the divider's output, 40 to 62 MHz) carries everything that must act on each divider edge: the modulator, the DTC code, the bbpd trim and the LMS. ref_clk (50 MHz, from refbuf ahead of the DTC) carries the register port, the sequencer, the band search and the lock detector. The Python model holds a bit-exact reference of everything below (the model's control reference), and the logic bench compares the two on every clock edge, so every rule here is written down to the bit.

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
| lock | out | 1 | ref_clk | lock flag, dropped at once when the reference stops |

bbtrim has seven bits, not six. Six bits cannot give both a span of +-60 ps and steps of 1.5 ps (63 steps of 1.5 ps are only 94.5 ps), and the offset loop needs both.

## Registers

The register port is synchronous to ref_clk. A write takes effect at the ref_clk edge that samples reg_write.

| Address | Name | Bits | Reset | Contents |
|---|---|---|---|---|
| 0 | FREQ | [24:20] N, [19:0] F | N = 18, F = 0x40000 | ratio N + F/2^20 (912.5 MHz at reset) |
| 1 | CTRL | see below | 0x0000000B | enable, calibration and overrides |
| 2 | STATUS | see below | | read only |
| 3 | GAIN | [15:0] G | | read only, G in Q8.8 |

Other addresses read as zero and ignore writes.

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
| 0 | lock (as on the pin) |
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

The sticky bits are cleared by reset and by a FREQ write, and by nothing else. STATUS fields from the div_clk domain (coarse, bbtrim, G, cal_done, cal_error) are published through the snapshot handshake below, so a read never sees a torn value; they may be a few cycles old.

A FREQ word outside 16.0 to 20.0 is saturated to the nearer end (N < 16 gives 16.0; N = 20 with F > 0, or N > 20, gives 20.0).

## Modulator and DTC code

On every rising edge of div_clk the 20-bit accumulator adds F. A carry asks for N + 1 in the divider period that this edge begins, because the divider takes a new ratio with no latency, so p = N - 16 + carry, decoded from the registered carry. Divider edge k + 1 then comes a output periods early, where a is the accumulator after the add at edge k, and the DTC delays reference edge k + 1 by (1 - a) of a period:

    code = clamp( (G * (2^20 - acc) + 2^27) >> 28 , 0, 127 )

G is unsigned Q8.8 (16 bits), acc the registered accumulator, and the product is 36 bits wide. There is no offset term. When the active word has F = 0 the accumulator is held at zero, so code = G rounded.

## bbpd offset loop and sign-LMS

Both loops run on div_clk and read bb_early at the rising edge. bb_early at edge j is the bbpd's verdict on the pair of edges that edge j - 1 opened, and the code of that reference edge came from the accumulator value computed at edge j - 2. So each update pairs bb_early with the judged value a_j = acc(j - 2), the value held one update before the present register contents. We call s_j = 1 when a_j >= 1/2 (bit 19 set), else 0, and a jump when a_j and a_(j-1) differ by 1/2 or more, which is where the code steps by about a whole period.

The offset loop moves the bbpd's own decision point onto the loop's lock point, so that bb_early is balanced on average. It has a fast phase and a slow one. In the first 64 updates of a calibration, bbtrim moves one step every update, down when bb_early is 1 and up when it is 0. After that a 5-bit signed count adds +1 for bb_early = 1 and -1 for 0; at +8 bbtrim moves down one step and at -8 up one step, and the count returns to 0. bbtrim saturates at 0 and 127 and is preset to 64 at the start of every calibration (or to bbtrim_value under override, which also stops the loop).

The sign-LMS moves G by a step mu (in Q8.8 LSBs):

    G = G + mu   when bb_early == s_j
    G = G - mu   otherwise

If the DTC's delay for one period of code is too long (G too high), the error grows with a, so edges with a >= 1/2 come late and bb_early is 0 there, and G falls. An update is made only when it is enabled:

- during calibration, and in tracking for a word that is not near-integer, when s has taken both values within the last 256 updates (two saturating 8-bit counts of updates since each value was last seen, reset to 255 at the start of calibration; both below 255 enables);
- in tracking for a near-integer word, only on a jump, where the code steps by a whole period and the loop has not yet moved.

The step follows a fixed schedule from the start of calibration: 64 enabled updates at 64 LSBs (a quarter of a code), then 128 at 16 LSBs, which ends the calibration, then 2^lms_step LSBs while tracking. At F = 0 G is never updated.

G is clamped to G_MIN = 64.0 and G_MAX = 127 + 255/256. An update that would leave that range leaves G at the clamp. During calibration, a clamp moves the coarse range one step toward the side that frees G (up at G_MAX, down at G_MIN), if the coarse setting can move and fewer than three moves have been made in this calibration, then presets G from the gain table for the new setting and restarts the step schedule. At the end of the schedule G must also lie in the drift window, 72.0 to 120.0, so that a DTC that drifts with temperature after lock still has room; outside it the same coarse move and restart are made, under the same limit of three. No coarse move is ever made outside calibration, because it would move the reference edge by some 150 ps. cal_error is set when G has sat at a clamp for 1024 consecutive enabled updates, in calibration or tracking. cal_done is set at the end of calibration when G is off its clamps, and for F = 0 at the end of the (G-free) calibration.

## Coarse and gain tables

At the start of calibration the coarse setting comes from a table indexed by the band code and N - 16 (coarse_value under override), and G from a table indexed by the coarse setting and N - 16 (gain_preset under CTRL, when not zero). The tables hold the tt characterisation of the ring and DTC; the clamp and window rules above correct them at other corners. Their contents are the RTL's parameters COARSE_TABLE and GAIN_TABLE, and the model's control reference reads the same values from the RTL source. At reset G = 95.0, coarse = 2 and bbtrim = 64.

## Band search

The search runs with hold on (vctrl at vpreset, 0.85 V) and the pump off, while the pump's trim settles on its own. The modulator runs the requested word throughout. A free-running 10-bit count of div_clk edges, kept in Gray code, is synchronized into ref_clk by two flops; a count window is the difference of the synchronized value at its two ends, in ref_clk cycles.

The search is a binary search over the four band bits from the top. Each step sets the trial band, waits 4 ref_clk cycles, and counts div_clk over 64 ref_clk cycles. The trial bit is kept when the count is 64 or less (the ring is not faster than the target), so the search ends at the fastest band that is not too fast. Then the two bracketing bands, that band and the next faster one (unless it is 15), are each counted over 256 cycles after the same 4-cycle wait, and the one whose count is nearer 256 is kept (the slower one on a tie). The whole search takes 792 ref_clk cycles, 15.8 us.

## Sequencer

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| OFF | 0 | hold, pump off | enable is 1 |
| BIAS | 1 | hold, pump off | 100 cycles (2 us, bias start-up) |
| SEARCH | 2 | hold, pump off | the binary search is done (skipped under band override) |
| COMPARE | 3 | hold, pump off | the two 256-cycle counts are done |
| PRESET | 4 | hold, pump off | 128 cycles after a band retry; 0 cycles after a search |
| ACQUIRE | 5 | pump on | 200 cycles; a retry if the edge count leaves +-4 |
| CAL | 6 | pump on | the div_clk domain reports the step schedule done |
| MOVE | 7 | pump on | 150 cycles after the requested word is sent (near-integer words only) |
| LOCKWAIT | 8 | pump on | a 256-cycle lock window passes |
| LOCKED | 9 | pump on, lock | a FREQ write, or enable cleared |
| FAIL | 10 | pump on | a FREQ write, or enable cleared |

A FREQ write clears lock and cal_done, takes the new word whole, and restarts at SEARCH (the bias is already up), so that 0.8 GHz to 1.0 GHz and back relocks as after power-up. Clearing enable returns to OFF at once, and setting it again starts at BIAS.

A word within 1/64 of an integer but not on it (F < 2^14 or F > 2^20 - 2^14, F not 0) is calibrated at the ratio plus 1/8 (2^17 added to N * 2^20 + F), or minus 1/8 when plus would pass 20.0. The modulator runs that calibration word from ACQUIRE to the end of CAL, then the requested word is sent and MOVE waits for the loop to settle there before the lock window starts. Lock is never asserted at the calibration word. In CAL and MOVE the G tracking is off; it starts with LOCKWAIT.

## Edge counter and lock

From the cycle the loop closes (the first cycle of ACQUIRE) the ref_clk domain keeps D, the number of ref_clk edges minus the number of synchronized div_clk edges, as a signed 10-bit count. D is reset only when the loop closes again after a FREQ write or a band retry, so the open-loop search never counts toward loss of lock. Because div_clk lags ref_clk by the DTC's delay in lock (0.3 to 2 ns), far from the synchronizer's sampling edge, D is constant in lock.

In ACQUIRE, D leaving +-4 means the band cannot reach the word: the band moves one step in the drift's direction (up when D > 0, the divider being slow), the loop reopens through PRESET, and closes again. After two retries a third drift sets search_fail and the sequencer waits in FAIL with the loop closed.

A lock window is 256 cycles in which D stays within +-1 of its value at the window's start. LOCKWAIT asserts lock at the end of the first passing window, and records D_lock. In LOCKED, loss_of_lock is set (and lock drops) when D moves 2 or more from D_lock, or differs from D_lock for 64 cycles in a row, which is a single cycle slip that the loop did not undo. A 1.5% frequency error moves D by about four counts in a window, so it never locks.

The reference stopping freezes the ref_clk domain, so the div_clk domain watches it: a toggle flop on ref_clk is synchronized into div_clk, and after 8 div_clk cycles without a change ref_lost is set. The lock pin is the ref_clk domain's lock AND NOT ref_lost, so it drops while the reference is stopped, and ref_lost sets loss_of_lock in STATUS once ref_clk runs again.

## Crossings

Every crossing is a two-flop synchronizer in the receiving domain. Single levels cross as they are: the calibration start and tracking mode into div_clk, and cal_done, cal_error and the end of the step schedule into ref_clk. Words cross by a toggle handshake. The sender holds the bundle in a register and toggles req; when the receiver's synchronized req differs from the value it last acted on, it copies the bundle at that edge and toggles ack back; the sender sends nothing new until the synchronized ack has come back, so no half-written word reaches the modulator. Two bundles cross this way:

- to div_clk: the active word (N, F), whether it is near-integer, and the coarse and gain presets for the next calibration;
- to ref_clk: the STATUS snapshot of G, coarse, bbtrim, cal_done and cal_error, republished every time the last one has been acknowledged.

The div_clk edge count crosses in Gray code.

## Constants

| Constant | Value |
|---|---|
| BIAS_CYCLES | 100 |
| SEARCH_SETTLE | 4 |
| SEARCH_CYCLES, COMPARE_CYCLES | 64, 256 |
| RETRY_PRESET_CYCLES | 128 |
| ACQUIRE_CYCLES, ACQUIRE_LIMIT | 200, 4 |
| MAX_RETRIES | 2 |
| FAST_TRIM_UPDATES, TRIM_COUNT_LIMIT | 64, 8 |
| GEAR_A, GEAR_B | 64 updates at 64 LSB, 128 at 16 LSB |
| G_MIN, G_MAX, drift window | 64.0, 127.996, 72.0 to 120.0 |
| MAX_COARSE_MOVES | 3 |
| CLAMP_ERROR_UPDATES | 1024 |
| MOVE_CYCLES | 150 |
| LOCK_WINDOW, LOCK_TOLERANCE | 256, 1 |
| LOSS_LIMIT, SLIP_CYCLES | 2, 64 |
| REF_LOST_CYCLES | 8 |

Power-up to lock is about 2 + 15.8 + 4 + 3.8 + 5.1 = 31 us at an ordinary word, and 3 us more at a near-integer word (the model's lock_time).
