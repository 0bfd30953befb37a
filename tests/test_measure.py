import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


# crossings
def test_crossings_of_a_ramp_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.3e-9, 0.0, np.where(t < 0.7e-9, 1.8, 0.0))
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert rise[0] == pytest.approx(0.3e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.7e-9, abs=2e-12)


def test_crossings_reject_a_bad_edge_name():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# edge pairing and transitions
def test_following_takes_the_first_end_after_each_start():
    begin, end = measure.following([1.0, 3.0, 5.0], [0.5, 2.0, 3.0, 3.5])
    assert begin == pytest.approx([1.0, 3.0])
    assert end == pytest.approx([2.0, 3.5])


def test_transitions_of_unequal_edges():
    # 0 to 100 % in 100 ps rising and 50 ps falling, so 10 to 90 % takes 80 and 40 ps
    t = np.array([0.0, 1.0, 1.1, 2.0, 2.05, 3.0]) * 1e-9
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    begin, end = measure.transitions(t, v, 0.18, 1.62, "rise")
    assert begin == pytest.approx([1.01e-9])
    assert end - begin == pytest.approx([80e-12])
    begin, end = measure.transitions(t, v, 0.18, 1.62, "fall")
    assert begin == pytest.approx([2.005e-9])
    assert end - begin == pytest.approx([40e-12])


def test_transitions_drop_an_edge_cut_by_the_run():
    t = np.array([0.0, 1.0, 1.05]) * 1e-9
    v = np.array([0.0, 0.0, 1.0])
    begin, _ = measure.transitions(t, v, 0.18, 1.62, "rise")
    assert begin.size == 0
    with pytest.raises(MeasureError):
        measure.transitions(t, v, 0.18, 1.62, "up")


# frequency
def test_frequency_of_a_known_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 912.5e6 * t)
    assert measure.frequency(t, v, 0.9) == pytest.approx(912.5e6, rel=1e-4)


def test_frequency_window_and_factor_of_two():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < 20e-9, np.sin(2 * np.pi * 0.5e9 * t), np.sin(2 * np.pi * 1e9 * t))
    assert measure.frequency(t, v, 0.0, start=21e-9) == pytest.approx(1e9, rel=1e-3)
    assert measure.frequency(t, v, 0.0, stop=19e-9) == pytest.approx(0.5e9, rel=1e-3)


def test_frequency_needs_two_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.9)


# band overlap
def test_band_overlap_known_answer():
    # spans 1.0 to 1.1 and 1.075 to 1.2: overlap 0.025 of a 0.1 span
    assert measure.band_overlap_pct([1.0, 1.075], [1.1, 1.2]) == pytest.approx(25.0)


def test_band_overlap_takes_the_worst_pair_in_either_order():
    low = [1.0, 1.08, 1.15]
    high = [1.1, 1.2, 1.3]
    # pairs: (1.1-1.08)/0.1 = 20 %, (1.2-1.15)/0.12 = 41.7 %
    assert measure.band_overlap_pct(low, high) == pytest.approx(20.0)
    assert measure.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(20.0)


def test_band_gap_is_negative():
    assert measure.band_overlap_pct([1.0, 1.2], [1.1, 1.3]) == pytest.approx(-100.0)


def test_band_overlap_rejects_an_inverted_band():
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([1.0, 1.2], [0.9, 1.3])


# gain and supply pushing
def test_gain_known_answer_and_sign():
    # 14 % of 1 GHz over 1 V, from points 0.35 V apart
    assert measure.gain_pct_per_v(0.675, 0.951e9, 1.025, 0.951e9 + 0.049e9, 1e9) == pytest.approx(14.0)
    assert measure.gain_pct_per_v(1.025, 1.0e9, 0.675, 0.951e9, 1e9) == pytest.approx(14.0)
    assert measure.gain_pct_per_v(0.675, 1.0e9, 1.025, 0.951e9, 1e9) == pytest.approx(-14.0)


def test_gain_is_a_share_of_the_centre_frequency():
    assert measure.gain_pct_per_v(0.5, 0.9e9, 1.2, 1.0e9, 0.5e9) == pytest.approx(2 * measure.gain_pct_per_v(0.5, 0.9e9, 1.2, 1.0e9, 1e9))


def test_gain_rejects_bad_points():
    for points in ((0.85, 1e9, 0.85, 1.1e9, 1e9), (0.5, float("nan"), 1.2, 1e9, 1e9), (0.5, 0.9e9, 1.2, 1e9, 0.0)):
        with pytest.raises(MeasureError):
            measure.gain_pct_per_v(*points)


def test_pushing_known_answer_either_direction():
    # 1.8 MHz over 0.18 V at about 0.9 GHz is 1.1 %/V
    up = measure.pushing_pct_per_v(1.71, 0.9e9, 1.89, 0.9018e9)
    down = measure.pushing_pct_per_v(1.71, 0.9018e9, 1.89, 0.9e9)
    swapped = measure.pushing_pct_per_v(1.89, 0.9018e9, 1.71, 0.9e9)
    assert up == pytest.approx(0.0018e9 / 0.18 / 0.9009e9 * 100)
    assert down == pytest.approx(up) and swapped == pytest.approx(up)


def test_pushing_rejects_bad_points():
    for points in ((1.8, 0.9e9, 1.8, 0.91e9), (1.71, 0.0, 1.89, 0.9e9), (1.71, float("inf"), 1.89, 0.9e9)):
        with pytest.raises(MeasureError):
            measure.pushing_pct_per_v(*points)


# mismatch
def test_mismatch_known_answer_and_sign():
    assert measure.mismatch_pct(101e-6, 99e-6) == pytest.approx(2.0)
    assert measure.mismatch_pct(-99e-6, 101e-6) == pytest.approx(2.0)


def test_mismatch_picks_the_worst_in_either_order():
    up = [100e-6, 104e-6]
    dn = [100e-6, 100e-6]
    assert measure.mismatch_pct(up, dn) == pytest.approx(100 * 4 / 102)
    assert measure.mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(100 * 4 / 102)


def test_mismatch_rejects_missing_current():
    with pytest.raises(MeasureError):
        measure.mismatch_pct([0.0], [0.0])
    with pytest.raises(MeasureError):
        measure.mismatch_pct([1e-4, 1e-4], [1e-4])


# detector error
def test_static_error_known_answer_and_sign():
    ref = np.arange(10) * 20e-9
    div = ref + 30e-12
    assert measure.detector_errors_ps(ref, div, 5e-9) == pytest.approx(np.full(10, 30.0))
    assert measure.detector_errors_ps(div, ref, 5e-9) == pytest.approx(np.full(10, -30.0))
    assert measure.static_error_ps(ref, div) == pytest.approx(30.0)


def test_static_error_is_a_mean_not_a_worst():
    ref = np.arange(4) * 20e-9
    div = ref + np.array([10e-12, 30e-12, 10e-12, 30e-12])
    assert measure.static_error_ps(ref, div) == pytest.approx(20.0)


def test_pairing_drops_far_edges():
    with pytest.raises(MeasureError):
        measure.static_error_ps([0.0], [10e-9], window=5e-9)


# frequency error
def test_frequency_error_known_answer():
    f_ref = 50e6
    t_div = np.arange(81) / (f_ref * (1 + 20e-6))
    assert measure.frequency_error_ppm(t_div, f_ref, 40) == pytest.approx(20.0, rel=1e-6)
    slow = np.arange(81) / (f_ref * (1 - 10e-6))
    assert measure.frequency_error_ppm(slow, f_ref, 40) == pytest.approx(-10.0, rel=1e-6)


def test_frequency_error_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.arange(10) * 20e-9, 50e6, 40)


# power
def test_power_known_answer_either_sign():
    t = np.linspace(0, 1e-6, 1001)
    i = np.full_like(t, -5e-3)
    assert measure.power_mw(t, i, 1.8) == pytest.approx(9.0)
    assert measure.power_mw(t, -i, 1.8) == pytest.approx(9.0)


def test_power_of_a_pulse_is_its_mean():
    t = np.linspace(0, 1e-6, 100001)
    i = np.where(t < 0.5e-6, 2e-3, 0.0)
    assert measure.power_mw(t, i, 1.8) == pytest.approx(1.8, rel=1e-3)


# files
def test_load_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    data = measure.load_wrdata(path)
    assert data["v(b)"] == pytest.approx([0.2, 0.4])
    assert data["time"] == pytest.approx([0.0, 1e-9])


def test_load_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "absent.txt")


def test_load_wrdata_fails_without_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0 0.1\n 1 0.2\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)


def test_load_wrdata_fails_on_garbled_rows(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)
    path.write_text(" time v(a)\n 0 0.1 0.3\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)


def test_load_columns_names_the_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.3\n")
    assert measure.load_columns(path, ("time", "v(a)"))["v(a)"] == pytest.approx([0.1, 0.3])
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        measure.load_columns(path, ("time", "v(b)"))
    with pytest.raises(MeasureError):
        measure.load_columns(tmp_path / "absent.txt", ("time",))


def test_print_figure_refuses_nan(capsys):
    measure.print_figure("range_ps", 1402.25)
    assert capsys.readouterr().out == "range_ps = 1402.25\n"
    with pytest.raises(MeasureError):
        measure.print_figure("range_ps", float("nan"))
