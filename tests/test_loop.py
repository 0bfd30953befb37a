import numpy as np
import pytest

from benches import loop
from benches import model as model_bench
from benches import model_blocks as blocks
from benches.measure import MeasureError
from tests.cases import tt_parameters

VDD = 1.8
PATH = 1.5e-9


def clock(rises, width, stop, rise=20e-12):
    """Piecewise-linear clock with rising edges centred on rises, high for width."""
    points = [(0.0, 0.0)]
    for edge in rises:
        for corner_time, level in ((edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                                   (edge + width - rise / 2, VDD), (edge + width + rise / 2, 0.0)):
            points.append((corner_time, level))
    points.append((stop, 0.0))
    time, value = np.array(points).T
    return time, value


def level(time, stop):
    """A level that rises once, at time."""
    return np.array([0.0, time - 10e-12, time + 10e-12, stop]), np.array([0.0, 0.0, VDD, VDD])


def waveforms(signals, stop):
    """One time base for several (time, value) pairs, as load_wrdata would give."""
    time = np.unique(np.concatenate([t for t, _ in signals.values()] + [np.linspace(0, stop, 2001)]))
    data = {"time": time}
    for name, (t, v) in signals.items():
        data[name] = np.interp(time, t, v)
    return data


# The settling lead falls from 60 ps towards the lock window's level, which the window must not see.
SETTLE_LEAD = 60.0 * np.exp(-np.arange(loop.SETTLE_LEAD_CYCLES) / 3.0)


def settle_data(lock_errors_ps, step_errors_ps, step=loop.PHASE_STEP, lead_errors_ps=SETTLE_LEAD):
    """A settling run: the lead-in's edge, the moved reference's reset edge, the settling lead, the lock
    window, the step."""
    period = loop.REFERENCE_PERIOD
    reset = 55e-9
    before = len(lead_errors_ps) + len(lock_errors_ps)
    source = [loop.LEAD_REFERENCE, reset]
    for index in range(before + len(step_errors_ps)):
        source.append(reset + (index + 1) * period + (step if index >= before else 0.0))
    source = np.array(source)
    dtc = source + PATH
    errors = np.concatenate([[3000.0, -200.0], lead_errors_ps, lock_errors_ps, step_errors_ps])
    divider = dtc + errors * 1e-12
    stop = source[-1] + period
    data = waveforms({"v(ref_in)": clock(source, 10e-9, stop),
                      "v(xtop.xcore.ref_dtc)": clock(dtc, 5e-9, stop),
                      "v(xtop.div_out)": clock(divider, 5e-9, stop),
                      "v(d_pump_enable)": level(reset + 10e-9, stop)}, stop)
    data["i(vsup)"] = np.full_like(data["time"], -2e-3)
    return data


# model
def test_step_error_pct_known_answer_and_a_factor_of_two():
    response = -200.0 * np.exp(-np.arange(40) / 8.0)
    assert loop.step_error_pct(response, response) == pytest.approx(0.0)
    # the model 10 % larger everywhere: 10 %
    assert loop.step_error_pct(response, 1.1 * response) == pytest.approx(10.0)
    # a model twice as large is 100 % off, and one of the wrong sign 200 %
    assert loop.step_error_pct(response, 2 * response) == pytest.approx(100.0)
    assert loop.step_error_pct(response, -response) == pytest.approx(200.0)
    # over the transistors' RMS, not the model's: the order matters
    assert loop.step_error_pct(2 * response, response) == pytest.approx(50.0)


def test_step_error_pct_compares_four_cycle_averages():
    response = -200.0 * np.exp(-np.arange(40) / 8.0)
    sawtooth = np.tile([-6.0, -2.0, 2.0, 6.0], 10)
    assert loop.step_error_pct(response, response + sawtooth) == pytest.approx(0.0, abs=1e-9)
    late = np.concatenate([[response[0]], response[:-1]])
    assert loop.step_error_pct(response, late) > 5


def test_step_error_pct_fails_on_a_missing_or_garbled_model_response():
    response = -200.0 * np.exp(-np.arange(40) / 8.0)
    with pytest.raises(MeasureError):
        loop.step_error_pct(response, response[:36])
    with pytest.raises(MeasureError):
        loop.step_error_pct(response, np.array([]))
    garbled = response.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        loop.step_error_pct(response, garbled)
    with pytest.raises(MeasureError):
        loop.step_error_pct(response[:38], response[:38])
    with pytest.raises(MeasureError):
        loop.step_error_pct(np.zeros(40), response)


def test_model_lock_and_step_at_tt():
    parameters = tt_parameters.parameters()
    lock = loop.model_lock(parameters)
    assert lock["band"] == 8
    assert 64 * 256 < lock["gain"] < 128 * 256
    assert abs(lock["vtune"] - 0.808) < 0.01
    assert abs(lock["static_s"]) < 10e-12
    step = loop.model_step(parameters, lock["settle_cycles"])
    assert step.shape == (loop.STEP_CYCLES,)
    # the reference moved later, so the divider is early at first: the error starts near -200 ps
    assert step[0] - lock["static_s"] == pytest.approx(-200e-12, abs=10e-12)
    presets = loop.presets_from(parameters, lock, 0.9)
    assert presets.kvco_hz_per_v == pytest.approx(parameters.kvco_hz_per_v(8, lock["vtune"]))
    assert presets.trim == 0.9
    assert presets.icp == pytest.approx(100e-6)
    assert presets.dtc_step * 127 == pytest.approx(parameters.dtc_delay_s[lock["coarse"]][127]
                                                   - parameters.dtc_delay_s[lock["coarse"]][0])


def tt_extraction(measured):
    parameters = tt_parameters.parameters()
    ring = dict(measured=list(measured), points={}, cpu=10.0)
    return model_bench.Extraction(parameters=parameters, trim_v=0.91, ring=ring, other={"cpu": 20.0}, misfit_db=0.1)


def test_corner_parameters_take_the_extraction_without_noise_or_mismatch(tmp_path, monkeypatch):
    asked = {}

    def extract(corner, log, scope):
        asked.update(scope=scope, folder=corner.folder)
        return tt_extraction([8])

    def add_band(*arguments):
        raise AssertionError("band 8 was measured")

    monkeypatch.setattr(model_bench, "extract_parameters", extract)
    monkeypatch.setattr(model_bench, "add_band_curve", add_band)
    corner = loop.Corner("tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    extraction, lock = loop.corner_parameters(corner, print)
    scope = asked["scope"]
    assert scope.ratios == (loop.RATIO,) and scope.nominal == loop.RATIO == 18.25
    assert not scope.noise and not scope.dtc_bits and scope.bbpd_seeds == ()
    assert asked["folder"] == tmp_path / "blocks"
    assert lock["band"] == 8 and extraction.trim_v == 0.91


def test_corner_parameters_measure_the_band_the_model_keeps(tmp_path, monkeypatch):
    added = []

    def add_band(corner, extraction, band, log):
        added.append(band)
        return tt_extraction([7, band])

    monkeypatch.setattr(model_bench, "extract_parameters", lambda corner, log, scope: tt_extraction([7]))
    monkeypatch.setattr(model_bench, "add_band_curve", add_band)
    corner = loop.Corner("tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    extraction, lock = loop.corner_parameters(corner, print)
    assert added == [8] and extraction.ring["measured"] == [7, 8]

    # a model that still keeps a band without a curve fails
    monkeypatch.setattr(model_bench, "add_band_curve", lambda corner, extraction, band, log: tt_extraction([7]))
    with pytest.raises(loop.LoopError, match="band 8"):
        loop.corner_parameters(corner, print)


class WalkingLoop:
    """A model loop whose G falls 400 LSBs every 100 cycles after lock, for a number of cycles."""

    def __init__(self, walk_cycles):
        self.cycles = 0
        self.walk_cycles = walk_cycles
        self.control = type("Control", (), {})()
        self.control.gain = 30000
        self.control.ref = type("Ref", (), {"lock": 1})()
        self.control.outputs = lambda: dict(band=8, coarse=0, bbtrim=64)
        self.plant = type("Plant", (), {})()
        self.plant.detector_errors = [4e-12] * 100
        self.plant.state = [0.7, 0.7, 0.7]

    def run_until_locked(self, limit):
        return 30e-6

    def run_cycles(self, count):
        for _ in range(count):
            if self.cycles < self.walk_cycles:
                self.control.gain -= 4
            self.cycles += 1


def test_model_lock_runs_on_until_g_holds(monkeypatch):
    monkeypatch.setattr(loop.discrete, "start", lambda parameters, word, seed: WalkingLoop(1650))
    lock = loop.model_lock(None)
    # G still falls in the block that ends at 1700 cycles, and holds in the next
    assert lock["settle_cycles"] == 1800
    assert lock["gain"] == 30000 - 4 * 1650
    monkeypatch.setattr(loop.discrete, "start", lambda parameters, word, seed: WalkingLoop(0))
    assert loop.model_lock(None)["settle_cycles"] == loop.MODEL_SETTLE_CYCLES


def test_model_lock_fails_when_g_never_holds(monkeypatch):
    monkeypatch.setattr(loop.discrete, "start", lambda parameters, word, seed: WalkingLoop(10**6))
    with pytest.raises(loop.LoopError, match="still moved"):
        loop.model_lock(None)


# settling run
def test_settling_figures_known_answer_and_sign():
    lock_errors = np.full(loop.LOCK_CYCLES, -12.0)
    step_errors = -12.0 - 200.0 * np.exp(-np.arange(loop.STEP_CYCLES + 2) / 8.0)
    figures, response, table = loop.settling_figures(settle_data(lock_errors, step_errors), VDD)
    assert figures["static_error_ps"] == pytest.approx(12.0, abs=0.5)
    assert figures["freq_error_ppm"] == pytest.approx(0.0, abs=0.05)
    assert figures["settle_drift_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["lock_start_error_ps"] == pytest.approx(60.0, abs=0.5)
    assert response.shape == (loop.STEP_CYCLES,)
    assert response[0] == pytest.approx(-200.0, abs=0.5)
    assert response[8] == pytest.approx(-200.0 / np.e, abs=0.5)
    assert np.count_nonzero(table[:, 2] == 2) == loop.STEP_CYCLES + 2
    assert np.count_nonzero(table[:, 2] == 1) == loop.LOCK_CYCLES
    assert table.shape[0] == loop.SETTLE_LEAD_CYCLES + loop.LOCK_CYCLES + loop.STEP_CYCLES + 2


def test_settling_figures_see_a_sawtooth_and_a_drift():
    sawtooth = np.tile([0.0, 250.0, 500.0, 750.0], loop.LOCK_CYCLES // 4)
    figures, _, _ = loop.settling_figures(settle_data(sawtooth, np.zeros(loop.STEP_CYCLES)), VDD)
    assert figures["sawtooth_pp_ps"] == pytest.approx(750.0, abs=1)
    assert figures["static_error_ps"] == pytest.approx(375.0, abs=1)
    # the divider keeps drifting through the step, which it has not answered yet
    drifting = np.arange(loop.SETTLE_LEAD_CYCLES + loop.LOCK_CYCLES + loop.STEP_CYCLES, dtype=float)
    lead, lock = loop.SETTLE_LEAD_CYCLES, loop.SETTLE_LEAD_CYCLES + loop.LOCK_CYCLES
    drifting[lock:] -= 200.0
    figures, _, _ = loop.settling_figures(settle_data(drifting[lead:lock], drifting[lock:],
                                                      lead_errors_ps=drifting[:lead]), VDD)
    # 1 ps a cycle of 20 ns is 50 ppm, the divider running slow
    assert figures["freq_error_ppm"] == pytest.approx(50.0, rel=0.03)
    assert figures["settle_drift_ps"] == pytest.approx(20.0, abs=0.5)


def test_settling_figures_need_the_step_and_the_windows():
    with pytest.raises(loop.LoopError, match="step"):
        loop.settling_figures(settle_data(np.zeros(loop.LOCK_CYCLES), np.zeros(loop.STEP_CYCLES), step=0.0), VDD)
    with pytest.raises(loop.LoopError, match="before the step"):
        loop.settling_figures(settle_data(np.zeros(loop.LOCK_CYCLES - 1), np.zeros(loop.STEP_CYCLES)), VDD)
    with pytest.raises(loop.LoopError, match="after the step"):
        loop.settling_figures(settle_data(np.zeros(loop.LOCK_CYCLES), np.zeros(loop.STEP_CYCLES - 5)), VDD)


# transistor run
def cycle_data(counts, ratios, vctrl_change, pump_at=3e-9):
    ring_period = 1 / loop.TARGET_HZ
    ring = [1e-9]
    divider = [ring[0] + 0.3e-9]
    for count in counts:
        for _ in range(count):
            ring.append(ring[-1] + ring_period)
        divider.append(ring[-1] + 0.3e-9)
    stop = divider[-1] + 25e-9
    reference = np.array(divider) + 200e-12
    signals = {"v(xtop.xcore.vco_out)": clock(np.array(ring), ring_period / 2, stop),
               "v(xtop.div_out)": clock(np.array(divider), 5e-9, stop),
               "v(xtop.xcore.ref_dtc)": clock(reference, 5e-9, stop),
               "v(d_pump_enable)": level(pump_at, stop)}
    for bit in range(4):
        # p is set just after each divider edge for the period it opens
        times, levels = [0.0], [0.0]
        for edge, ratio in zip(divider, ratios):
            value = VDD * (((ratio - 16) >> bit) & 1)
            times += [edge + 0.9e-9, edge + 1.0e-9]
            levels += [levels[-1], value]
        times.append(stop)
        levels.append(levels[-1])
        signals[f"v(xtop.p{bit})"] = (np.array(times), np.array(levels))
    data = waveforms(signals, stop)
    data["v(xtop.xcore.vctrl)"] = 0.8 + vctrl_change * data["time"] / stop
    data["i(vsup)"] = np.full_like(data["time"], -2e-3)
    return data


RATIOS = [18, 18, 19, 18, 18, 18, 19, 18, 18]


def test_cycle_figures_count_and_correction():
    figures = loop.cycle_figures(cycle_data(RATIOS, RATIOS, -0.01), VDD, reference_start=0.0)
    assert figures["cycle_count_errors"] == 0
    assert figures["cycle_periods"] == 9
    assert figures["cycle_carries"] == 2
    assert figures["cycle_initial_error_ps"] == pytest.approx(-200, abs=1)
    # reference late, divider early: the loop must pull vctrl down
    assert figures["correction_sign_errors"] == 0
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_cycle_figures_catch_a_wrong_count_and_a_wrong_sign():
    counts = [18, 18, 18, 18, 18, 18, 19, 18, 18]
    figures = loop.cycle_figures(cycle_data(counts, RATIOS, +0.01), VDD, reference_start=0.0)
    assert figures["cycle_count_errors"] == 1
    assert figures["correction_sign_errors"] == 1


def test_cycle_figures_count_only_from_the_reference_start_and_pump_from_its_enable():
    counts = [20, 18, 19, 18, 18, 18, 19, 18, 18]
    data = cycle_data(counts, RATIOS, -0.01, pump_at=25e-9)
    figures = loop.cycle_figures(data, VDD, reference_start=0.0)
    assert figures["cycle_count_errors"] == 1
    # the pump comes on at 25 ns, after the second pair
    assert figures["cycle_pumped"] == 8
    # the first divider edge is at 1.3 ns; a reference starting after it leaves that period out
    figures = loop.cycle_figures(data, VDD, reference_start=5e-9)
    assert figures["cycle_count_errors"] == 0
    assert figures["cycle_periods"] == 8


def test_cycle_figures_take_the_sign_from_the_first_pair_alone():
    data = cycle_data(RATIOS, RATIOS, 0.0)
    time = data["time"]
    # the pairs start at 21.0 and 40.8 ns: down by 3 mV after the first, then up by 20 mV as the
    # loop overshoots
    data["v(xtop.xcore.vctrl)"] = 0.8 - 3e-3 * (time > 22e-9) + 20e-3 * np.clip((time - 42e-9) / 100e-9, 0, 1)
    figures = loop.cycle_figures(data, VDD, reference_start=0.0)
    assert figures["correction_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["correction_sign_errors"] == 0
    # up after the first pair, then down: the wrong sign, whatever follows
    data["v(xtop.xcore.vctrl)"] = 0.8 + 3e-3 * (time > 22e-9) - 20e-3 * np.clip((time - 42e-9) / 100e-9, 0, 1)
    figures = loop.cycle_figures(data, VDD, reference_start=0.0)
    assert figures["correction_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["correction_sign_errors"] == 1


def test_cycle_figures_need_two_pumped_pairs():
    # the pump comes on before the last pair only
    stop = float(cycle_data(RATIOS, RATIOS, -0.01)["time"][-1])
    data = cycle_data(RATIOS, RATIOS, -0.01, pump_at=stop - 30e-9)
    with pytest.raises(loop.LoopError, match="pumped pairs"):
        loop.cycle_figures(data, VDD)


def test_cycle_figures_need_one_pump_enable():
    data = cycle_data(RATIOS, RATIOS, -0.01)
    data["v(d_pump_enable)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.LoopError, match="pump_enable"):
        loop.cycle_figures(data, VDD)


def test_edges_fail_on_a_missing_node():
    with pytest.raises(KeyError):
        loop.edges({"time": np.array([0.0, 1.0])}, "v(xtop.div_out)", VDD)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        loop.Corner.from_environment()


# logs
def test_lead_ring_frequency_is_read_once():
    assert loop.lead_ring_hz("x\nring_lead_hz = 9.08614E+08\n") == pytest.approx(908.614e6)
    with pytest.raises(loop.LoopError):
        loop.lead_ring_hz("nothing here\n")
    with pytest.raises(loop.LoopError):
        loop.lead_ring_hz("ring_lead_hz = 9e8\nring_lead_hz = 9e8\n")
    with pytest.raises(loop.LoopError):
        loop.lead_ring_hz("ring_lead_hz = nan-ish\n")


def test_check_run_needs_the_image_and_a_timely_divider():
    loop.check_run(f"...\n{loop.RTL_BANNER}\n...")
    with pytest.raises(loop.LoopError, match="d_cosim"):
        loop.check_run("rawtide_mod: Icarus image running\n")
    with pytest.raises(loop.LoopError, match="first edge"):
        loop.check_run(f"{loop.RTL_BANNER}\nlead_divider_late\n")


# deck
TOP = """.subckt rawtide_top ref_in clk_out div_clk ref_clk_out bb_early_out
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_coarse0 d_coarse1
+ d_band0 d_band1 d_band2 d_band3 d_p0 d_p1 d_p2 d_p3 d_pump_enable d_hold vdd vss
"""


class Corner:
    vdd = VDD


def test_logic_lines_bridge_what_the_top_has():
    ports = loop.top_ports(TOP)
    assert ports[0] == "ref_in" and ports[-1] == "vss" and len(ports) == 26
    lines = "\n".join(loop.logic_lines(ports, "image.vvp", Corner, stand_in=False))
    bridge = next(line for line in lines.splitlines() if line.startswith("aout"))
    assert "d_p3" in bridge and "d_hold" in bridge
    # no bbtrim pins on this top, so the logic's bbtrim stays digital
    assert "bbtrim" not in bridge
    with_trim = ports[:-2] + [f"d_bbtrim{bit}" for bit in range(7)] + ports[-2:]
    bridge = next(line for line in loop.logic_lines(with_trim, "image.vvp", Corner, False) if line.startswith("aout"))
    assert "logic_bbtrim6" in bridge and "d_bbtrim0" in bridge


def test_logic_lines_fail_on_a_pin_the_logic_does_not_drive():
    ports = loop.top_ports(TOP)
    with pytest.raises(loop.LoopError, match="d_trim_enable"):
        loop.logic_lines(ports[:-2] + ["d_trim_enable"] + ports[-2:], "image.vvp", Corner, False)
    with pytest.raises(loop.LoopError):
        loop.top_ports(TOP.replace("rawtide_top", "rawtide_core"))


def test_placement_measures_the_ring_only_when_asked_and_stops_only_on_a_check():
    plain = "\n".join(loop.placement_lines(Corner, -loop.PHASE_STEP))
    assert "vco_out" not in plain and "ring_off_table" not in plain
    assert "alter @vref[pulse]" in plain and "lead_divider_late" in plain
    checked = "\n".join(loop.placement_lines(Corner, -loop.PHASE_STEP, 912e6))
    assert "ring_lead_hz" in checked and "ring_off_table" in checked
    measured = "\n".join(loop.placement_lines(Corner, -loop.PHASE_STEP, 912e6, check=False))
    assert "ring_lead_hz" in measured and "ring_off_table" not in measured


class DeckStop(Exception):
    pass


def stopped_runs(tmp_path, monkeypatch):
    """Decks that the loop's runs write, each stopped before ngspice, with a corner and presets."""
    decks = []

    def run(deck, folder):
        decks.append(deck.read_text())
        raise DeckStop

    monkeypatch.setattr(loop, "build_image", lambda folder, presets, stand_in: folder / "loop_logic.vvp")
    monkeypatch.setattr(loop, "run_ngspice", run)
    presets = loop.Presets(band=9, coarse=1, gain=25984, bbtrim=60, vctrl=0.8, vtune=0.8, zero=0.8, trim=0.9,
                           curve=[(0.7, 880e6), (0.9, 940e6)], kvco_hz_per_v=137e6, static_s=-5e-12, icp=50e-6,
                           dtc_delay0=1e-9, dtc_step=10e-12)
    corner = blocks.Corner(name="tt", vdd=VDD, temp=27, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)
    return decks, corner, presets


def test_settling_run_measures_the_ring_only_when_given_a_table(tmp_path, monkeypatch):
    decks, corner, presets = stopped_runs(tmp_path, monkeypatch)
    for table_hz in (None, loop.TARGET_HZ):
        with pytest.raises(DeckStop):
            loop.settling_run(corner, presets, (), tmp_path / f"run{len(decks)}", table_hz)
    plain, measured = decks
    assert "vco_out" not in plain and "ring_lead_hz" not in plain
    assert "ring_lead_hz" in measured and "save v(ref_in)" in measured and "v(xtop.xcore.vco_out)" in measured
    assert "ring_off_table" not in measured


def test_only_the_transistor_run_sets_trtol_back(tmp_path, monkeypatch):
    decks, corner, presets = stopped_runs(tmp_path, monkeypatch)
    with pytest.raises(DeckStop):
        loop.cycle_run(corner, presets, tmp_path / "cycles")
    with pytest.raises(DeckStop):
        loop.settling_run(corner, presets, loop.SETTLING_STAND_INS, tmp_path / "settle")
    cycles, settle = decks
    lines = cycles.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(f"set xtrtol={loop.RING_TRTOL}") < tran
    assert lines[tran].split()[-1] == f"{loop.RING_MAX_STEP:.0e}"
    assert "xtrtol" not in settle
