import numpy as np
import pytest

from benches import loop
from benches.measure import MeasureError

VDD = 1.8


class Corner:
    vdd = VDD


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


def waveforms(signals, stop):
    """One time base for several (time, value) pairs, as load_wrdata would give."""
    time = np.unique(np.concatenate([t for t, _ in signals.values()] + [np.linspace(0, stop, 2001)]))
    data = {"time": time}
    for name, (t, v) in signals.items():
        data[name] = np.interp(time, t, v)
    return data


def settle_data(errors_ps, period=20e-9):
    cycles = len(errors_ps)
    reference = 5e-9 + period * np.arange(cycles)
    divider = reference + np.asarray(errors_ps) * 1e-12
    stop = reference[-1] + period
    data = waveforms({"v(xtop.xcore.ref_dtc)": clock(reference, 5e-9, stop),
                      "v(xtop.div_out)": clock(divider, 5e-9, stop)}, stop)
    data["i(vsup)"] = np.full_like(data["time"], -2e-3)
    return data


# band choice
TABLE = np.array([
    [7, 0.4, 0.83], [7, 1.3, 0.90],
    [8, 0.4, 0.877], [8, 0.85, 0.9125], [8, 1.3, 0.952],
    [9, 0.4, 0.93], [9, 1.3, 1.01],
])


def test_choose_band_interpolates_the_control_voltage():
    band, vtune, gain, curve = loop.choose_band(TABLE, 0.9125e9)
    assert band == 8
    assert vtune == pytest.approx(0.85)
    assert gain == pytest.approx((0.952 - 0.877) / 0.9 * 1e9, rel=1e-6)
    assert len(curve) == 3


def test_choose_band_prefers_mid_range_in_either_order():
    # 0.88 GHz: band 7 near 1.04 V, band 8 near 0.44 V, so band 7 is nearer 0.85 V
    for table in (TABLE, TABLE[::-1]):
        band, vtune, _, _ = loop.choose_band(table, 0.88e9)
        assert band == 7
        assert vtune == pytest.approx(0.4 + 0.9 * (0.88 - 0.83) / 0.07)
    # 0.9 GHz: band 7 near 1.3 V, band 8 near 0.69 V, so band 8
    for table in (TABLE, TABLE[::-1]):
        band, _, _, _ = loop.choose_band(table, 0.9e9)
        assert band == 8


def test_choose_band_fails_out_of_range():
    with pytest.raises(loop.LoopError):
        loop.choose_band(TABLE, 1.2e9)


# DTC gain
SEARCH_LOG = """coarse setting 0 spans 1.200000e-09 s from 1.100000e-09 s
coarse setting 1 spans 1.468000e-09 s from 1.170000e-09 s
coarse setting 2 spans 1.700000e-09 s from 1.250000e-09 s
coarse setting 3 spans 1.900000e-09 s from 1.300000e-09 s
coarse = 1.000000e+00
"""


def test_dtc_search_takes_the_chosen_setting():
    coarse, low, span = loop.dtc_search(SEARCH_LOG)
    assert coarse == 1
    assert low == pytest.approx(1170)
    assert span == pytest.approx(1468)


def test_choose_dtc_gain_from_the_span():
    gain, step, delay0 = loop.choose_dtc_from_span(1170, 1468, 1 / 912.5e6)
    assert step == pytest.approx(1468 / 127)
    assert delay0 == pytest.approx(1170)
    assert gain == round(1095.89 / (1468 / 127))


def test_choose_dtc_rejects_a_falling_span():
    with pytest.raises(loop.LoopError):
        loop.choose_dtc_from_span(2000, -1468, 1 / 912.5e6)


def test_dtc_search_fails_without_the_chosen_line():
    with pytest.raises(loop.LoopError, match="no span"):
        loop.dtc_search(SEARCH_LOG.replace("coarse setting 1 spans", "coarse setting 9 spans"))
    with pytest.raises(loop.LoopError, match="no coarse"):
        loop.dtc_search(SEARCH_LOG.replace("coarse = ", "coarse: "))


# trim
def test_choose_trim_interpolates_between_levels_in_either_order():
    table = np.array([[0.4, 0.943], [0.7, 0.914], [1.0, 0.900], [1.3, 0.887]])
    assert loop.choose_trim(table, 0.85) == pytest.approx(0.907)
    assert loop.choose_trim(table[::-1], 0.85) == pytest.approx(0.907)
    with pytest.raises(loop.LoopError):
        loop.choose_trim(table, 1.5)


# tables and figures
def test_read_table_fails_on_garbled_rows(tmp_path):
    path = tmp_path / "osc_table.txt"
    path.write_text("# band vtune_v frequency_ghz\n8 0.4 0.88\n8 x 0.95\n")
    with pytest.raises(loop.LoopError):
        loop.read_table(path, 3)
    with pytest.raises(loop.LoopError):
        loop.read_table(tmp_path / "absent.txt", 3)


def test_read_figures_takes_name_value_lines_only():
    text = "loop: corner tt\nrange_ps = 1468.0\ncoarse = 2\nnote = none\n"
    assert loop.read_figures(text) == {"range_ps": 1468.0, "coarse": 2.0}


# settling run
def test_settling_figures_known_answer_and_sign():
    errors = np.concatenate([np.linspace(-200, -30, 40), np.full(100, -30.0)])
    figures, table = loop.settling_figures(settle_data(errors), Corner)
    assert figures["static_error_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["initial_error_ps"] == pytest.approx(-200.0, abs=0.5)
    assert figures["freq_error_ppm"] == pytest.approx(0.0, abs=0.05)
    assert figures["settle_drift_ps"] == pytest.approx(0.0, abs=0.5)
    assert table.shape == (140, 2)


def test_settling_figures_see_a_sawtooth_and_a_drift():
    sawtooth = np.tile([0.0, 250.0, 500.0, 750.0], 35)
    figures, _ = loop.settling_figures(settle_data(sawtooth), Corner)
    assert figures["sawtooth_pp_ps"] == pytest.approx(750.0, abs=1)
    assert figures["static_error_ps"] == pytest.approx(375.0, abs=1)
    drifting = np.linspace(0.0, 140.0, 140)
    figures, _ = loop.settling_figures(settle_data(drifting), Corner)
    # 1 ps a cycle of 20 ns is 50 ppm, the divider running slow
    assert figures["freq_error_ppm"] == pytest.approx(50.0, rel=0.02)
    assert figures["settle_drift_ps"] == pytest.approx(40.0, abs=0.5)


def test_settling_figures_need_enough_cycles():
    with pytest.raises(loop.LoopError):
        loop.settling_figures(settle_data(np.zeros(60)), Corner)


# transistor run
def cycle_data(counts, ratios, vtune_change):
    ring_period = 1 / 912.5e6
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
               "v(xtop.xcore.ref_dtc)": clock(reference, 5e-9, stop)}
    for bit in range(4):
        # p is set just after each divider edge for the period it opens
        times, levels = [0.0], [0.0]
        for edge, ratio in zip(divider, ratios):
            level = VDD * (((ratio - 16) >> bit) & 1)
            times += [edge + 0.9e-9, edge + 1.0e-9]
            levels += [levels[-1], level]
        times.append(stop)
        levels.append(levels[-1])
        signals[f"v(xtop.p{bit})"] = (np.array(times), np.array(levels))
    data = waveforms(signals, stop)
    data["v(xtop.xcore.vctrl)"] = 0.8 + vtune_change * data["time"] / stop
    data["i(vsup)"] = np.full_like(data["time"], -2e-3)
    return data


def test_cycle_figures_count_and_correction():
    ratios = [18, 18, 19, 18, 18, 18, 19, 18, 18]
    figures = loop.cycle_figures(cycle_data(ratios, ratios, -0.01), Corner)
    assert figures["cycle_count_errors"] == 0
    assert figures["cycle_periods"] == 9
    assert figures["cycle_carries"] == 2
    assert figures["cycle_initial_error_ps"] == pytest.approx(-200, abs=1)
    # reference late, divider early: the loop must pull vctrl down
    assert figures["correction_sign_errors"] == 0
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_cycle_figures_catch_a_wrong_count_and_a_wrong_sign():
    ratios = [18, 18, 19, 18, 18, 18, 19, 18, 18]
    counts = [18, 18, 18, 18, 18, 18, 19, 18, 18]
    figures = loop.cycle_figures(cycle_data(counts, ratios, +0.01), Corner)
    assert figures["cycle_count_errors"] == 1
    assert figures["correction_sign_errors"] == 1


def test_cycle_figures_count_only_from_the_reference_start():
    ratios = [18, 18, 19, 18, 18, 18, 19, 18, 18]
    counts = [20, 18, 19, 18, 18, 18, 19, 18, 18]
    data = cycle_data(counts, ratios, -0.01)
    assert loop.cycle_figures(data, Corner)["cycle_count_errors"] == 1
    # the first divider edge is at 1.3 ns; a reference starting after it leaves that period out
    figures = loop.cycle_figures(data, Corner, reference_start=5e-9)
    assert figures["cycle_count_errors"] == 0
    assert figures["cycle_periods"] == 8


def test_edges_fail_on_a_missing_node():
    with pytest.raises(KeyError):
        loop.edges({"time": np.array([0.0, 1.0])}, "v(xtop.div_out)", VDD)


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.LoopError):
        loop.Corner.from_environment()
    with pytest.raises(MeasureError):
        loop.measure.frequency_error_ppm(np.arange(3) * 20e-9, 50e6, 40)


# placing the reference
def probe_data():
    # the reference source starts at PROBE_REFERENCE and crosses 250 ps later; the divider's
    # first edge after reset comes before it, and its second after it
    stop = 40e-9
    start = loop.PROBE_REFERENCE
    assert 12e-9 < start < 32e-9 - 2.5e-9
    return waveforms({"v(ref_in)": clock([start + 0.25e-9], 10e-9, stop),
                      "v(xtop.xcore.ref_dtc)": clock([start + 2.5e-9], 5e-9, stop),
                      "v(xtop.div_out)": clock([12e-9, 32e-9], 5e-9, stop)}, stop)


def test_reference_delay_puts_ref_dtc_after_the_next_divider_edge():
    delay, path = loop.reference_delay_for_step(probe_data(), Corner)
    assert path == pytest.approx(2.25e-9, abs=1e-12)
    # source start + 0.25 ns to ref_in + 2.25 ns path = 32 ns + 200 ps
    assert delay == pytest.approx(32e-9 + 200e-12 - 2.25e-9 - 0.25e-9, abs=1e-12)


def test_reference_delay_follows_a_faster_ring():
    slow, _ = loop.reference_delay_for_step(probe_data(), Corner)
    fast, _ = loop.reference_delay_for_step(probe_data(), Corner, rate=1.01)
    assert slow - fast == pytest.approx(32e-9 * (1 - 1 / 1.01), abs=1e-12)


# refining vtune for the transistor run
def test_refine_vtune_uses_the_table_gain_then_a_secant():
    target = loop.TARGET_HZ
    # a curve twice as steep as the table says: the first step overshoots, the secant lands
    def ring(vtune):
        return target + 110e6 * (vtune - 0.8)
    first = loop.refine_vtune(0.72, ring(0.72), 55e6)
    assert first == pytest.approx(0.72 + 0.08 * 2)
    second = loop.refine_vtune(first, ring(first), 55e6, (0.72, ring(0.72)))
    assert second == pytest.approx(0.8)


def test_refine_vtune_ignores_a_secant_of_the_wrong_sign():
    target = loop.TARGET_HZ
    step = loop.refine_vtune(0.9, target - 1e6, 80e6, (0.8, target + 1e6))
    assert step == pytest.approx(0.9 + 1e6 / 80e6)
