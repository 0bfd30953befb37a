"""Logic bench cases: rawtide_ctrl around the plant, each case checking its own outcome."""

import dataclasses
import math
import os

import cocotb
import numpy as np

from model import control
from model.control import CTRL, FREQ
from tb import outcomes
from tb.harness import READ_ADDRESSES, Harness
from tb.outcomes import FULL_SCALE, ratio
from tests.cases.tt_parameters import characterised

F_REF = 50e6
LOCK_CYCLES = 2200
SETTLE_CYCLES = 300
FREQUENCY_TOLERANCE = 10e-6
STATIC_ERROR_LIMIT = 40e-12
GAIN_TOLERANCE = 1.5
REFERENCE_LATE_S = 4e-6
# the range of output frequencies, whose middle the overlap case looks near
RANGE_MIDDLE = 900e6
# lock offset of the S1 case, its tolerance, and the tolerance of bbtrim around its balance
LOCK_OFFSET = 30e-12
OFFSET_TOLERANCE = 5e-12
BBTRIM_TOLERANCE = 6e-12
# bbtrim at the end of the fast phase, in rms spreads of its dither, beside the one step it always walks
FAST_TRIM_SPREADS = 3
# A loop 1.5 % slow must be in FAIL within this many reference cycles: bias start-up and the
# search take 893, and each of its three closings ends once D has drifted past 4 (333 cycles),
# with 128 cycles of PRESET before the second and third
FAIL_CYCLES = 3000
# G_MIN, the farthest preset below one period, lies at least this far from it at 18.25
FAR_PRESET_CODES = 30
# the near-integer word whose move and first whole-period steps a case follows, and how many it follows
MOVE_WORD = (17, (1 << 14) - 1)
MOVE_JUMPS = 12
# The calibration error case puts the output period this far above the DTC's longest range, well
# clear of G_MAX's 127.996 codes.
UNSPANNED_MARGIN = 1.2
DRIFT = 0.05
DRIFT_RAMP_CYCLES = 2000
DRIFT_LMS_STEP = 3


def tt_parameters():
    """The plant at tt. RAWTIDE_BBPD_JITTER ("estimate", or seconds) sets the bbpd's jitter for a run outside CI."""
    return characterised(os.environ.get("RAWTIDE_BBPD_JITTER") or None)


def word_for(frequency):
    return outcomes.word_for(frequency, F_REF)


async def begin(dut, name, word=None, parameters=None, ctrl=None, seed=1):
    bench = Harness(dut, name, parameters or tt_parameters(), seed)
    await bench.start()
    if ctrl is not None:
        bench.write(CTRL, ctrl)
    if word is not None:
        bench.write(FREQ, word[0] << 20 | word[1])
    return bench


def ideal_gain(bench, ratio_value):
    """Codes in one output period at the device's coarse setting, from the plant's DTC as it stands."""
    coarse = bench.device["coarse"]
    step = (bench.plant.dtc(coarse, 127) - bench.plant.dtc(coarse, 0)) / 127
    return 1 / (bench.parameters.f_ref_hz * ratio_value) / step


def check_frequency(bench, word, name="locked frequency"):
    target = F_REF * ratio(word)
    measured = bench.output_frequency()
    bench.check(name, abs(measured / target - 1) < FREQUENCY_TOLERANCE,
                f"{measured / 1e6:.6f} MHz against {target / 1e6:.6f} MHz")


def check_gain(bench, word):
    """G within GAIN_TOLERANCE of one period at the requested word. A near-integer word is calibrated
    1/8 away, and G is rescaled to the requested word's period when the word moves back."""
    calibrated = outcomes.calibration_ratio(word)
    gain, ideal = bench.gain(), ideal_gain(bench, ratio(word))
    bench.check("G converged", gain is not None and abs(gain - ideal) < GAIN_TOLERANCE,
                f"G {gain} against {ideal:.2f} codes a period at {ratio(word):.6f}"
                + ("" if calibrated == ratio(word) else f", calibrated at {calibrated:.6f}"))


def watch_fast_trim(bench):
    """The device's bbtrim at the first ref_clk fall after the offset loop's fast phase, between gear
    A's two passes, has ended."""
    seen = {}

    def record(bench):
        div = bench.reference.div
        if div.calibrating and div.fast_updates != control.FAST_TRIM_UPDATES:
            seen["fast"] = True
        elif seen.get("fast") and div.calibrating:
            seen["bbtrim"] = bench.device["bbtrim"]
            bench.hooks.remove(record)

    bench.hooks.append(record)
    return seen


def check_fast_trim(bench, seen, error):
    """bbtrim at the end of the fast phase near where the bbpd balances at the locked detector error."""
    balance = outcomes.balanced_bbtrim(bench.parameters, error)
    spread = 1 + FAST_TRIM_SPREADS * outcomes.fast_trim_spread(bench.parameters)
    trim = seen.get("bbtrim")
    bench.check("fast phase ended near the balance", trim is not None and abs(trim - balance) <= spread,
                f"bbtrim {trim} against {balance:.1f} +- {spread:.1f}")


def check_flags(bench, cal_done=1):
    flags = {"loss_of_lock": bench.status(1), "cal_done": bench.status(2), "cal_error": bench.status(3),
             "search_fail": bench.status(4)}
    expected = {"loss_of_lock": 0, "cal_done": cal_done, "cal_error": 0, "search_fail": 0}
    bench.check("status flags", flags == expected, f"{flags}")


async def lock_at(bench, word, since=0.0):
    """Lock, settle, then the locked frequency, the static error and the lock pin."""
    if not await bench.until_locked(LOCK_CYCLES):
        return False
    taken = bench.plant.time - since
    bench.check("lock time within 40 us", taken < 40e-6, f"{taken * 1e6:.2f} us")
    await bench.run_cycles(SETTLE_CYCLES)
    check_frequency(bench, word)
    error = bench.detector_mean()
    bench.check("static phase error", abs(error) < STATIC_ERROR_LIMIT, f"{error * 1e12:.2f} ps")
    bench.check("lock held", bench.device["lock"] == 1)
    return True


# lock at ordinary words (R2)

async def lock_case(dut, name, word, fast_trim=False):
    bench = await begin(dut, name, word)
    seen = watch_fast_trim(bench)
    if await lock_at(bench, word):
        check_flags(bench)
        if word[1]:
            check_gain(bench, word)
        if fast_trim:
            check_fast_trim(bench, seen, bench.detector_mean())
    bench.finish()
    return bench


@cocotb.test()
async def lock_16_0(dut):
    await lock_case(dut, "lock_16_0", (16, 0))


@cocotb.test()
async def lock_18_25(dut):
    await lock_case(dut, "lock_18_25", (18, 1 << 18), fast_trim=True)


@cocotb.test()
async def lock_20_0(dut):
    await lock_case(dut, "lock_20_0", (20, 0))


@cocotb.test()
async def lock_band_overlap(dut):
    """A word in the middle of two neighbouring bands' overlap; the loop must settle inside 0.45 to 1.25 V."""
    parameters = tt_parameters()
    word, pair = outcomes.overlap_word(parameters, RANGE_MIDDLE)
    bench = await begin(dut, "lock_band_overlap", word, parameters)
    target = F_REF * ratio(word)
    reach = {band: [round(parameters.ring_hz(band, vtune) / 1e6, 1) for vtune in (0.4, 1.3)] for band in pair}
    bench.check(f"word in the overlap of bands {pair[0]} and {pair[1]}",
                all(low < target / 1e6 < high for low, high in reach.values()),
                f"{target / 1e6:.1f} MHz against {reach} MHz")
    if await lock_at(bench, word):
        check_flags(bench)
        bench.check(f"band {pair[0]} or {pair[1]}", bench.device["band"] in pair, f"band {bench.device['band']}")
        bench.check("vtune within 0.45 to 1.25 V", 0.45 <= bench.plant.vtune <= 1.25, f"{bench.plant.vtune:.3f} V")
    bench.finish()


# lock detection (R3)

@cocotb.test()
async def frequency_offset_no_lock(dut):
    """Every band capped 1.5 % below 912.5 MHz: the divider runs slow, lock must never be asserted,
    and the sequencer must end in FAIL with search_fail set once its retries are spent."""
    word = (18, 1 << 18)
    cap = 0.985 * F_REF * ratio(word)
    parameters = tt_parameters()
    curves = {band: (voltages, np.minimum(freqs, cap)) for band, (voltages, freqs) in parameters.band_curves.items()}
    bench = await begin(dut, "frequency_offset_no_lock", word, dataclasses.replace(parameters, band_curves=curves))
    if await bench.until(lambda bench: bench.status(4) == 1, FAIL_CYCLES, "search_fail set"):
        failed = bench.cycles
        measured = bench.output_frequency() / (F_REF * ratio(word)) - 1
        await bench.run_cycles(200)
        bench.check("search_fail set within the bound", failed <= FAIL_CYCLES,
                    f"at cycle {failed} ({failed / F_REF * 1e6:.1f} us) against {FAIL_CYCLES}")
        bench.check("waiting in FAIL", bench.status(26, 4) == control.FAIL and bench.status(30, 2) == control.MAX_RETRIES,
                    f"state {bench.status(26, 4)}, retries {bench.status(30, 2)}")
        bench.check("output 1.5 % low", abs(measured + 0.015) < 0.001, f"{measured * 100:.3f} %")
    bench.check("lock never asserted", not bench.lock_cycles, f"lock at cycles {bench.lock_cycles}")
    bench.check("loss_of_lock low", bench.status(1) == 0)
    bench.finish()


async def drop_edge(bench, accumulator):
    """Drops a reference edge at the first edge after 100 cycles at which the accumulator holds this
    value, and returns D less D_lock at each cycle until the loss is flagged (at most 40)."""
    await bench.run_cycles(100)
    while bench.reference.div.accumulator != accumulator:
        await bench.run_cycles(1)
    detector = bench.reference.ref.detector
    offsets = []
    bench.plant.reference.phase_step(1 / F_REF)
    while bench.device["lock"] and len(offsets) < 40:
        offsets.append(detector.difference - detector.difference_locked)
        await bench.run_cycles(1)
    return offsets


async def check_loss_and_relock(bench, where, offsets, word):
    """A loss flagged at the 8th edge of a departure of one count, or at once on two, then the search
    started again and the loop locked again with loss_of_lock still set."""
    away = sum(1 for value in offsets if value)
    bench.check(f"loss flagged within {control.SLIP_CYCLES + 3} cycles {where}",
                0 < away and len(offsets) <= control.SLIP_CYCLES + 3,
                f"D off D_lock for {away} of the {len(offsets)} cycles before the lock pin fell")
    # STATUS is read once in every walk of the register addresses
    await bench.run_cycles(len(READ_ADDRESSES) + 1)
    bench.check(f"loss_of_lock set {where}", bench.status(1) == 1, f"STATUS {bench.registers.get(control.STATUS)}")
    bench.check(f"search started again {where}", bench.status(26, 4) == control.SEARCH and bench.device["hold"] == 1,
                f"state {bench.status(26, 4)}")
    lost = bench.plant.time
    if await bench.until_locked(LOCK_CYCLES):
        await bench.run_cycles(SETTLE_CYCLES)
        taken = bench.plant.time - lost
        bench.check(f"locked again within 40 us {where}", taken < 40e-6, f"{taken * 1e6:.2f} us")
        check_frequency(bench, word, f"frequency after the relock {where}")
        bench.check(f"loss_of_lock still set in the relock {where}", bench.status(1) == 1 and bench.status(0) == 1,
                    f"STATUS {bench.registers.get(control.STATUS)}")


@cocotb.test()
async def cycle_slip(dut):
    """A reference edge dropped in lock must set loss_of_lock, start the search again and lock again
    with the flag still set. After an accumulator wrap the loop slips a period; at 1/2 it would walk
    the output back a whole period instead, and that walk must count as a loss too. A FREQ write
    clears the flag between the two."""
    word = (18, 1 << 18)
    bench = await begin(dut, "cycle_slip", word)
    if await bench.until_locked(LOCK_CYCLES):
        offsets = await drop_edge(bench, 0)
        await check_loss_and_relock(bench, "after a wrap", offsets, word)

        bench.write(FREQ, word[0] << 20 | word[1])
        await bench.run_cycles(len(READ_ADDRESSES) + 1)
        bench.check("loss_of_lock cleared by the write", bench.status(1) == 0)
        if await bench.until_locked(LOCK_CYCLES):
            offsets = await drop_edge(bench, control.HALF)
            await check_loss_and_relock(bench, "at 1/2", offsets, word)
    bench.finish()


# integer, half and near-integer words (R7)

@cocotb.test()
async def integer_word(dut):
    word = (17, 0)
    bench = await begin(dut, "integer_word", word)
    if await lock_at(bench, word):
        check_flags(bench)
        preset = bench.reference.gain_table[bench.device["coarse"]][1]
        bench.check("G held at its preset", bench.gain() == preset, f"G {bench.gain()}, preset {preset}")
    bench.finish()


@cocotb.test()
async def half_word(dut):
    await lock_case(dut, "half_word", (18, 1 << 19))


@cocotb.test()
async def near_integer_word(dut):
    await lock_case(dut, "near_integer_word", (17, FULL_SCALE - 100))


# near-integer words lock only at the requested word (S3)

async def requested_word_case(dut, name, word):
    bench = await begin(dut, name, word)
    if await bench.until_locked(LOCK_CYCLES):
        check_frequency(bench, word, "frequency when lock is asserted")
        await bench.run_cycles(SETTLE_CYCLES)
        check_frequency(bench, word)
        bench.check("lock held", bench.device["lock"] == 1)
        check_flags(bench)
        check_gain(bench, word)
    bench.finish()


@cocotb.test()
async def near_integer_18(dut):
    await requested_word_case(dut, "near_integer_18", (18, 1))


@cocotb.test()
async def near_integer_19_99(dut):
    await requested_word_case(dut, "near_integer_19_99", word_for(19.99 * F_REF))


# bbpd offset and jitter (S1)

@cocotb.test()
async def offset_and_jitter(dut):
    """A current drawn from vctrl holds the divider edge 30 ps after ref_dtc in lock, the plant's own
    static error included, with 10 ps rms at the bbpd. The offset loop must bring bbtrim to where
    the bbpd balances, and its fast phase must already end near there."""
    word = (18, 1 << 18)
    parameters = tt_parameters()
    extra = outcomes.leak_for_offset(parameters, LOCK_OFFSET - parameters.static_phase_error_s)
    parameters = dataclasses.replace(parameters, pump_leak_a=parameters.pump_leak_a - extra, bbpd_jitter_s=10e-12)
    bench = await begin(dut, "offset_and_jitter", word, parameters, seed=3)
    seen = watch_fast_trim(bench)
    if await bench.until_locked(LOCK_CYCLES):
        await bench.run_cycles(SETTLE_CYCLES)
        check_frequency(bench, word)
        error = bench.detector_mean()
        bench.check("lock offset about 30 ps", abs(error - LOCK_OFFSET) < OFFSET_TOLERANCE, f"{error * 1e12:.2f} ps")
        check_gain(bench, word)
        check_fast_trim(bench, seen, error)
        bench.check("lock held", bench.device["lock"] == 1 and bench.status(1) == 0)
        trim = bench.status(11, 7)
        balance = outcomes.balanced_bbtrim(parameters, error)
        spread = BBTRIM_TOLERANCE / parameters.bbtrim_step_s
        bench.check("bbtrim moved onto the offset", trim is not None and abs(trim - balance) <= spread,
                    f"bbtrim {trim} against {balance:.1f} +- {spread:.1f}")
    bench.finish()


# DTC drift after lock (S4)

@cocotb.test()
async def dtc_drift(dut):
    """The DTC's gain drifts up 5 % after lock at a near-integer word; G must follow from the code's
    whole-period steps to one period of the drifted DTC at the word. The run lasts a quarter longer
    than tracking needs to cover the distance at one step a jump."""
    word = (18, (1 << 14) - 1)
    ctrl = control.RESET_CTRL | DRIFT_LMS_STEP << 2
    bench = await begin(dut, "dtc_drift", word, ctrl=ctrl)
    if await bench.until_locked(LOCK_CYCLES):
        await bench.run_cycles(100)
        start_gain = bench.gain()
        start = bench.cycles
        expected = ideal_gain(bench, ratio(word)) / (1 + DRIFT)

        def drift(bench):
            bench.plant.dtc_gain_scale = 1 + DRIFT * min(1.0, (bench.cycles - start) / DRIFT_RAMP_CYCLES)

        bench.hooks.append(drift)
        needed = outcomes.tracking_cycles(word[1], abs(start_gain - expected), DRIFT_LMS_STEP)
        await bench.run_cycles(DRIFT_RAMP_CYCLES + math.ceil(1.25 * needed))
        bench.check("G followed the drift", abs(bench.gain() - expected) < 1.0,
                    f"G {bench.gain()} against {expected:.2f}, from {start_gain} at lock")
        bench.check("lock held", bench.device["lock"] == 1 and bench.status(1) == 0)
    bench.finish()


# FREQ writes (S5, V2)

async def relock(bench, word):
    bench.check(f"lock held before the write of {ratio(word):.4f}",
                bench.device["lock"] == 1 and bench.status(1) == 0)
    bench.write(FREQ, word[0] << 20 | word[1])
    written = bench.plant.time
    await bench.run_cycles(3)
    bench.check(f"lock dropped by the write of {ratio(word):.4f}", bench.device["lock"] == 0)
    if await lock_at(bench, word, since=written):
        check_flags(bench)


@cocotb.test()
async def frequency_sweep(dut):
    """0.8 GHz, 1.0 GHz and back, each relocking as from power-up."""
    bench = await begin(dut, "frequency_sweep", (16, 0))
    if await lock_at(bench, (16, 0)):
        await relock(bench, (20, 0))
        await relock(bench, (16, 0))
    bench.finish()


@cocotb.test()
async def frequency_steps(dut):
    """Writes in 1 MHz steps from 900 MHz, each after lock."""
    first = word_for(900e6)
    bench = await begin(dut, "frequency_steps", first)
    if await lock_at(bench, first):
        for megahertz in (901, 902, 903):
            await relock(bench, word_for(megahertz * 1e6))
    bench.finish()


# calibration that cannot succeed

@cocotb.test()
async def calibration_error(dut):
    """A slow reference puts the output period at 18.25 above the DTC's longest range, with the ring's
    bands scaled by the same factor so that the loop can follow it. G climbs through the coarse moves
    to the longest setting, then to G_MAX, where it must set cal_error."""
    word = (18, 1 << 18)
    parameters = tt_parameters()
    reference = outcomes.unspanned_reference(parameters, ratio(word), UNSPANNED_MARGIN)
    scale = reference / parameters.f_ref_hz
    curves = {band: (voltages, scale * freqs) for band, (voltages, freqs) in parameters.band_curves.items()}
    parameters = dataclasses.replace(parameters, f_ref_hz=reference, band_curves=curves)
    bench = await begin(dut, "calibration_error", word, parameters)
    period = 1 / (reference * ratio(word))
    longest = max(bench.plant.dtc(coarse, 127) - bench.plant.dtc(coarse, 0) for coarse in range(4))
    bench.check("period beyond every coarse setting", period > longest,
                f"{period * 1e12:.0f} ps at {reference / 1e6:.2f} MHz against {longest * 1e12:.0f} ps")
    if await bench.until(lambda bench: bench.status(3) == 1, 4000, "cal_error set"):
        bench.check("G at G_MAX", bench.gain() == control.G_MAX / 256, f"G {bench.gain()}")
        tables = (bench.reference.coarse_table, bench.reference.gain_table)
        expected = outcomes.diverging_coarse(tables, bench.device["band"], word[0])
        bench.check("coarse setting where the rules end", bench.status(9, 2) == expected,
                    f"coarse {bench.status(9, 2)} against {expected} from band {bench.device['band']}")
        bench.check("cal_done low", bench.status(2) == 0)
    bench.finish()


# reset and reference loss

@cocotb.test()
async def reset_mid_run(dut):
    """Reset during calibration, then a lock at the reset word (912.5 MHz) as from power-up."""
    word = word_for(950e6)
    bench = await begin(dut, "reset_mid_run", word)
    if await bench.until(lambda bench: bench.reference.state == control.CAL, LOCK_CYCLES, "calibration reached"):
        await bench.run_cycles(30)
        outputs = await bench.reset_pulse(2)
        released = bench.plant.time
        reset = (control.RESET_BAND, control.RESET_COARSE, control.RESET_BBTRIM,
                 control.dtc_code(control.RESET_GAIN, 0), 1, 0)
        bench.check("reset values", (outputs["band"], outputs["coarse"], outputs["bbtrim"], outputs["code"],
                                     outputs["hold"], outputs["lock"]) == reset, f"{outputs}")
        await bench.run_cycles(10)
        bench.check("FREQ back at reset",
                    bench.registers.get(FREQ) == control.RESET_INTEGER << 20 | control.RESET_FRACTION,
                    f"{bench.registers.get(FREQ)}")
        if await lock_at(bench, (18, 1 << 18), since=released):
            check_flags(bench)
    bench.finish()


@cocotb.test()
async def reference_stop(dut):
    """The reference stops for 1 us in lock: the lock pin drops at once and loss_of_lock is set once it runs again."""
    word = (18, 1 << 18)
    bench = await begin(dut, "reference_stop", word)
    if await bench.until_locked(LOCK_CYCLES):
        await bench.run_cycles(100)
        bench.plant.reference.stop()
        stopped = bench.plant.time
        dropped = None
        while bench.plant.time < stopped + 1e-6:
            await bench.step()
            if dropped is None and not bench.device["lock"]:
                dropped = bench.plant.time - stopped
        bench.check("lock pin low within 12 divider periods", dropped is not None and dropped < 12 / F_REF,
                    "never" if dropped is None else f"after {dropped * 1e9:.1f} ns")
        last = bench.plant.reference.last_rise
        bench.plant.reference.restart(last + round((bench.plant.time - last) / 20e-9 + 1) * 20e-9)
        await bench.run_cycles(20)
        bench.check("loss_of_lock set", bench.status(1) == 1, f"STATUS {bench.registers.get(control.STATUS)}")
        bench.check("lock pin low", bench.device["lock"] == 0)
    bench.finish()


# register traffic

@cocotb.test()
async def register_traffic(dut):
    """Seeded FREQ and CTRL writes and reference stops in every state, which only the edge-by-edge
    comparison judges: overrides, cal_enable, enable and stops outside lock that no other case reaches."""
    random = np.random.default_rng(7)
    bench = await begin(dut, "register_traffic", seed=5)
    for _ in range(30):
        await bench.run_cycles(int(random.integers(50, 2500)))
        choice = random.random()
        if choice < 0.35:
            integer = int(random.integers(16, 21))
            fraction = int(random.choice([0, 1, (1 << 14) - 1, FULL_SCALE - 3, int(random.integers(0, FULL_SCALE))]))
            bench.write(FREQ, integer << 20 | fraction)
        elif choice < 0.9:
            ctrl = (int(random.random() < 0.9) | int(random.random() < 0.8) << 1 | int(random.integers(0, 4)) << 2
                    | int(random.random() < 0.2) << 4 | int(random.integers(0, 16)) << 5
                    | int(random.random() < 0.3) << 9 | int(random.integers(0, 4)) << 10
                    | (int(random.integers(0, 256)) if random.random() < 0.5 else 0) << 12
                    | int(random.random() < 0.2) << 20 | int(random.integers(0, 128)) << 21)
            bench.write(CTRL, ctrl)
        else:
            bench.plant.reference.stop()
            stopped = bench.plant.time
            while bench.plant.time < stopped + float(random.uniform(0.05e-6, 0.5e-6)):
                await bench.step()
            last = bench.plant.reference.last_rise
            bench.plant.reference.restart(last + round((bench.plant.time - last) / 20e-9 + 1) * 20e-9)
    bench.finish()


# the ring's gate-filter bypass (C1)

@cocotb.test()
async def ring_bypass(dut):
    """The bypass is closed from reset through bias start-up and into the band search's first count,
    and opens at the 164th ref_clk edge after the ref_clk domain leaves reset, though a FREQ write
    comes before that. A FREQ write after lock leaves it open, and the relock is unaffected."""
    word = (19, 0)
    bench = await begin(dut, "ring_bypass")
    seen = {}

    def watch(bench):
        if "reset" not in seen and bench.reference.ref.running:
            seen["reset"] = bench.cycles
        if "open" not in seen and not bench.device["ring_bypass"]:
            seen["open"] = bench.cycles
            seen["state"] = bench.reference.state
        if "open" in seen and bench.device["ring_bypass"]:
            seen["closed again"] = bench.cycles

    bench.hooks.append(watch)
    await bench.run_cycles(50)
    bench.check("closed through bias start-up", bench.device["ring_bypass"] == 1)
    bench.write(FREQ, word[0] << 20 | word[1])
    if await lock_at(bench, word):
        check_flags(bench)
        release = outcomes.release_cycle(seen.get("reset", -1000))
        bench.check("opened 164 cycles after the reset's release", seen.get("open") == release,
                    f"open at cycle {seen.get('open')}, reset released at {seen.get('reset')}")
        bench.check("opened during the band search", seen.get("state") == control.SEARCH,
                    f"sequencer {seen.get('state')}")
        second = (18, 1 << 18)
        await relock(bench, second)
        bench.check("open through the write and the relock", "closed again" not in seen and not bench.device["ring_bypass"],
                    f"closed again at {seen.get('closed again')}")
    bench.finish()


# the move of a near-integer word (C4)

@cocotb.test()
async def move_rescale(dut):
    """At a near-integer word calibrated 1/8 above, G must take G (N + F) at calibration over (N + F)
    requested once the word moves back, and the first tracking updates at the code's whole-period
    steps must take 16 LSBs, then 2^lms_step."""
    word = MOVE_WORD
    bench = await begin(dut, "move_rescale", word)
    seen = {"jumps": []}

    def watch(bench):
        div = bench.reference.div
        state = bench.reference.state
        if state == control.MOVE and "held" not in seen and not div.scaling and div.settings.move:
            seen["held"] = div.gain
        if state == control.MOVE and "held" in seen and not div.scaling and div.gain != seen["held"]:
            seen.setdefault("moved", div.gain)
        if state in control.TRACKING_STATES and len(seen["jumps"]) < MOVE_JUMPS + 1:
            if not seen["jumps"] or seen["jumps"][-1] != div.gain:
                seen["jumps"].append(div.gain)

    bench.hooks.append(watch)
    if await bench.until_locked(LOCK_CYCLES):
        expected = control.rescaled_gain(seen.get("held", 0), *word)
        bench.check("G rescaled at the move", seen.get("moved") == expected,
                    f"G {seen.get('held', 0) / 256:.3f} at calibration, {(seen.get('moved') or 0) / 256:.3f} after the "
                    f"move against {expected / 256:.3f}")
        needed = outcomes.jump_interval(word[1]) * MOVE_JUMPS
        await bench.run_cycles(math.ceil(needed))
        steps = [abs(after - before) for before, after in zip(seen["jumps"], seen["jumps"][1:])]
        coarse = [1 << (control.TRACK_COARSE_STEP.bit_length() - 1)] * control.TRACK_COARSE_UPDATES
        bench.check("coarse steps at the first whole-period steps", len(steps) >= MOVE_JUMPS
                    and steps[:control.TRACK_COARSE_UPDATES] == coarse
                    and set(steps[control.TRACK_COARSE_UPDATES:]) == {1 << 2},
                    f"steps {steps}")
        check_gain(bench, word)
        bench.check("lock held", bench.device["lock"] == 1 and bench.status(1) == 0)
    bench.finish()


# rule cases: a reference that starts late, and a gain preset far off

@cocotb.test()
async def late_reference(dut):
    """div_clk runs for 2 us before the reference starts, so the watchdog reports the reference lost at
    power-up. That is no loss of lock: loss_of_lock must stay low through the lock that follows."""
    word = (18, 1 << 18)
    bench = await begin(dut, "late_reference")
    bench.plant.reference.next_rise = REFERENCE_LATE_S
    watched = False
    while not bench.cycles:
        await bench.step()
        watched = watched or bench.reference.div.ref_lost == 1
    bench.check("reference reported lost before it started", watched)
    if await lock_at(bench, word, since=REFERENCE_LATE_S):
        check_flags(bench)
    bench.finish()


@cocotb.test()
async def gain_preset_far(dut):
    """G preset at G_MIN, as far under one period at 18.25 as G can start, at the coarse setting that
    the tables give for the band the search is expected to keep. Gear A's first pass must run on
    until G is near, the one update that may go the wrong way from the clamp at the start must move
    no coarse setting, and cal_done comes with G converged at the table's setting."""
    word = (18, 1 << 18)
    parameters = tt_parameters()
    coarse_table, _ = control.read_tables()
    band = outcomes.search_band(parameters, ratio(word))
    ideal = outcomes.codes_a_period(parameters, coarse_table[band][word[0] - 16], ratio(word))
    preset = control.G_MIN >> 8
    bench = await begin(dut, "gain_preset_far", word, parameters, ctrl=control.RESET_CTRL | preset << 12)
    if await lock_at(bench, word):
        offset = ideal_gain(bench, ratio(word)) - control.preset_gain(preset) / 256
        bench.check("preset far under one period", offset > FAR_PRESET_CODES,
                    f"{offset:.2f} codes from preset {preset}, {ideal:.2f} expected a period")
        check_flags(bench)
        check_gain(bench, word)
        expected = bench.reference.coarse_table[bench.device["band"]][word[0] - 16]
        bench.check("coarse setting of the table kept", bench.device["coarse"] == expected,
                    f"coarse {bench.device['coarse']} against {expected} from band {bench.device['band']}")
    bench.finish()
