"""The ring start-up bench's reader, on made-up runs."""

import numpy as np
import pytest

from benches.measure import MeasureError
from tests.test_posts import load_post
from tests.wrdata import write_wrdata

post = load_post("ring_startup")

FIX = 600e-6
CONTROL = 60e-6


def startup_runs(folder, error_at_release, time_constant=1e-6, stop_after=25e-6, open_after=3.28e-6):
    """Runs whose ring current starts error_at_release off at each ramp's end and decays."""
    write_wrdata(folder / "ring_startup_op.txt", {"supply": [1.8], "fix_final": [FIX], "control_final": [CONTROL]})
    for name in post.RAMPS:
        ramp = float(name)
        time = np.concatenate([np.linspace(0, ramp, 50, endpoint=False), ramp + np.linspace(0, stop_after, 2501)])
        decay = np.exp(-np.maximum(time - ramp, 0) / time_constant)
        share = 1 + error_at_release[name] * decay
        write_wrdata(folder / f"ring_startup_{name}.txt",
                     {"time": time, "fix": FIX * share, "control": CONTROL * share,
                      "supply_wave": np.minimum(time / ramp, 1) * 1.8,
                      "bypass_wave": np.where(time < ramp + 3.28e-6, 1.8, 0.0),
                      "bypass_n_wave": np.where(time < ramp + 3.28e-6, 0.0, 1.8),
                      "start_n_wave": np.where(time < ramp + open_after, 0.0, 1.8)})


def test_known_answer_takes_the_first_counts_start(tmp_path):
    startup_runs(tmp_path, {"1e-6": -0.5, "100e-6": -0.02, "1e-3": 0.01})
    result = post.figures(tmp_path)
    start = post.FIRST_COUNT[0]
    assert result["settled_current_ua"] == pytest.approx(660)
    assert result["first_count_error_pct_100us"] == pytest.approx(2 * np.exp(-start / 1e-6), rel=1e-3)
    assert result["first_count_error_pct_1000us"] == pytest.approx(np.exp(-start / 1e-6), rel=1e-3)
    assert result["search_end_error_pct_100us"] == pytest.approx(2 * np.exp(-20), rel=1e-2)


def test_the_row_takes_the_ordinary_ramps_only(tmp_path):
    startup_runs(tmp_path, {"1e-6": -0.5, "100e-6": -0.02, "1e-3": 0.01})
    result = post.figures(tmp_path)
    assert result["first_count_error_pct_1us"] > result["first_count_error_pct"]
    assert result["first_count_error_pct"] == result["first_count_error_pct_100us"]


def test_the_search_end_takes_every_ramp(tmp_path):
    startup_runs(tmp_path, {"1e-6": -0.03, "100e-6": 0.0, "1e-3": 0.0}, time_constant=1e-3)
    result = post.figures(tmp_path)
    assert result["search_end_error_pct"] == pytest.approx(3 * np.exp(-20e-6 / 1e-3), rel=1e-3)
    assert result["first_count_error_pct"] == pytest.approx(0.0)


def test_an_error_that_stays_is_seen_whatever_its_sign(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.003}, time_constant=1e-3)
    low = post.figures(tmp_path)["first_count_error_pct"]
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": -0.003}, time_constant=1e-3)
    assert post.figures(tmp_path)["first_count_error_pct"] == pytest.approx(low)
    assert low == pytest.approx(0.3, rel=0.01)


def test_a_short_run_or_a_missing_column_fails(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.0}, stop_after=10e-6)
    with pytest.raises(MeasureError):
        post.figures(tmp_path)
    write_wrdata(tmp_path / "ring_startup_op.txt", {"supply": [1.8], "fix_final": [FIX]})
    with pytest.raises(MeasureError):
        post.figures(tmp_path)


def test_a_dead_ring_fails(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.0})
    write_wrdata(tmp_path / "ring_startup_op.txt", {"supply": [1.8], "fix_final": [0.0], "control_final": [0.0]})
    with pytest.raises(MeasureError):
        post.figures(tmp_path)


def test_the_bypass_opening_is_timed_from_the_release(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.0}, open_after=12.2e-6)
    assert post.figures(tmp_path)["bypass_open_us_100us"] == pytest.approx(12.2, abs=0.011)


def test_a_bypass_that_never_opens_fails(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.0}, open_after=30e-6)
    with pytest.raises(MeasureError, match="still closed"):
        post.figures(tmp_path)


def test_the_logics_release_counts_when_the_timer_has_run_out(tmp_path):
    startup_runs(tmp_path, {"1e-6": 0.0, "100e-6": 0.0, "1e-3": 0.0}, open_after=-10e-6)
    assert post.figures(tmp_path)["bypass_open_us_100us"] == pytest.approx(3.28, abs=0.011)
