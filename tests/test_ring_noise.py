import math

import numpy as np
import pytest

from benches import ring_noise
from benches.measure import MeasureError
from benches.ring_noise import NoiseError

FREQUENCY = np.geomspace(1e3, 1e8, 51)


def analytic_white(level, slope, low=1e4, high=25e6, corner=1e6):
    integral = (math.atan(high / corner) - math.atan(low / corner)) / corner
    return slope * math.sqrt(level * integral) / (2 * math.pi)


def analytic_flicker(coefficient, slope, low=1e4, high=25e6, corner=1e6):
    def primitive(f):
        return math.log(f**2 / (f**2 + corner**2)) / (2 * corner**2)
    return slope * math.sqrt(coefficient * (primitive(high) - primitive(low))) / (2 * math.pi)


def write_noise(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# jitter
def test_white_noise_gives_its_known_jitter():
    level = 1e-15
    jitter = ring_noise.jitter_s(FREQUENCY, np.full(FREQUENCY.size, level), 0.8)
    assert jitter == pytest.approx(analytic_white(level, 0.8), rel=0.01)


def test_flicker_noise_gives_its_known_jitter():
    jitter = ring_noise.jitter_s(FREQUENCY, 1e-9 / FREQUENCY, 1.0)
    assert jitter == pytest.approx(analytic_flicker(1e-9, 1.0), rel=0.01)


def test_jitter_follows_the_slope_and_the_loop_corner():
    white = np.full(FREQUENCY.size, 1e-15)
    base = ring_noise.jitter_s(FREQUENCY, white, 1.0)
    assert ring_noise.jitter_s(FREQUENCY, white, 2.0) == pytest.approx(2 * base, rel=1e-6)
    assert ring_noise.jitter_s(FREQUENCY, white, 1.0, corner=2e6) < 0.8 * base


def test_jitter_needs_the_whole_band():
    with pytest.raises(NoiseError):
        ring_noise.jitter_s(np.geomspace(1e5, 1e8, 31), np.full(31, 1e-15), 1.0)


def test_jitter_refuses_negative_or_missing_density():
    density = np.full(FREQUENCY.size, 1e-15)
    density[10] = -1e-15
    with pytest.raises(NoiseError):
        ring_noise.jitter_s(FREQUENCY, density, 1.0)
    density[10] = np.nan
    with pytest.raises(NoiseError):
        ring_noise.jitter_s(FREQUENCY, density, 1.0)


# slope against current
def test_current_slope_known_answer():
    assert ring_noise.current_slope(1e9, 1.006e9, 0.994e9, 1e-3, inject=15e-6) == pytest.approx(0.4)


def test_current_slope_refuses_swapped_runs():
    with pytest.raises(NoiseError):
        ring_noise.current_slope(1e9, 0.994e9, 1.006e9, 1e-3)


def test_current_slope_refuses_a_missing_current():
    with pytest.raises(NoiseError):
        ring_noise.current_slope(1e9, 1.006e9, 0.994e9, 0.0)


# noise files
def test_spectra_take_device_totals_only(tmp_path):
    path = tmp_path / "ring_noise.txt"
    write_noise(path, {
        "frequency": FREQUENCY,
        "onoise.m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt": np.full(FREQUENCY.size, 4e-22),
        "onoise.m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt.1overf": np.full(FREQUENCY.size, 3e-22),
        "onoise.m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt.id": np.full(FREQUENCY.size, 1e-22),
        "onoise.r.xvco.xrfilt1.x0.rbody": np.full(FREQUENCY.size, 1e-23),
        "onoise.r.xvco.xrfilt1.x0.rbody_1overf": np.zeros(FREQUENCY.size),
        "onoise_spectrum": np.full(FREQUENCY.size, 4.1e-22),
    })
    frequency, devices, total = ring_noise.load_spectra(path)
    assert sorted(devices) == ["m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt", "r.xvco.xrfilt1.x0.rbody"]
    assert devices["m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt"][0] == pytest.approx(4e-22)
    assert total[0] == pytest.approx(4.1e-22)
    assert frequency[-1] == pytest.approx(1e8)


def test_spectra_without_devices_fail(tmp_path):
    path = tmp_path / "ring_noise.txt"
    write_noise(path, {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 1e-22)})
    with pytest.raises(NoiseError):
        ring_noise.load_spectra(path)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        ring_noise.load_spectra(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("frequency onoise_spectrum\n1e3 not-a-number\n")
    with pytest.raises(MeasureError):
        ring_noise.load_spectra(path)


INSTANCES = {"stages": ["xstage1", "xstage2", "xstage3"], "reference": ["xref"]}


@pytest.mark.parametrize("device, group", [
    ("m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt", "fixed share"),
    ("r.xvco.xrfilt3.rbody", "fixed share"),
    ("m.xvco.xmnleak.msky130_fd_pr__nfet_01v8", "fixed share"),
    ("m.xvco.xref.xmn4.msky130_fd_pr__nfet_01v8", "reference"),
    ("m.xvco.xmpctl.msky130_fd_pr__pfet_01v8_lvt", "control share"),
    ("m.xvco.xmpbias.msky130_fd_pr__pfet_01v8_lvt", "bias cell"),
    ("m.xbias.xmn_ref.msky130_fd_pr__nfet_01v8", "bias cell"),
    ("m.xload_cp.msky130_fd_pr__nfet_01v8", "bias cell"),
    ("r.xlpf.xr3.rbody", "filter"),
    ("m.xvco.xstage1.xmp.msky130_fd_pr__pfet_01v8", "ring and others"),
])
def test_devices_go_to_the_model_benchs_groups(device, group):
    assert ring_noise.group_of(device, INSTANCES) == group


# corners
def test_header_names_the_corner_and_its_kit_files():
    header, vdd = ring_noise.corner_header("ss_hot")
    assert vdd == pytest.approx(1.71)
    assert ".temp 100" in header
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header


def test_unknown_corner_or_missing_limits_fail(tmp_path):
    with pytest.raises(NoiseError):
        ring_noise.corner_header("nokit")
    with pytest.raises(NoiseError):
        ring_noise.corner_header("tt", limits=tmp_path / "absent.toml")


# whole summaries on made-up run folders
def write_ring_run(path, frequency, vring=1.1, vdd=1.8):
    time = np.arange(0, 20e-9, 1 / (200 * frequency))
    write_noise(path, {"time": time, "vco_wave": vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time)),
                       "ring_wave": np.full(time.size, vring)})


VCO_CELL = """.subckt vco vtune band0 band1 band2 band3 ibias bypass vco_out vdd vss
xref ibias vdd vss pg vco_ref
xstage1 ring3 ring1 vring vss vco_stage
xstage2 ring1 ring2 vring vss vco_stage
xstage3 ring2 ring3 vring vss vco_stage
.ends
"""


def ring_folder(folder, up, down, current=6e-4, level=1e-15):
    (folder / "cells.spice").write_text(VCO_CELL)
    write_ring_run(folder / "ring_tran_0.txt", 1.0e9)
    write_ring_run(folder / "ring_tran_15e-6.txt", up)
    write_ring_run(folder / "ring_tran_-15e-6.txt", down)
    write_noise(folder / "ring_op.txt", {"vdd": [1.8], "ring_current": [current]})
    density = np.full(FREQUENCY.size, level * current**2)
    write_noise(folder / "ring_noise.txt", {
        "frequency": FREQUENCY,
        "onoise.m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt": 0.75 * density,
        "onoise.m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.5 * density,
        "onoise.m.xvco.xref.xmn4.msky130_fd_pr__nfet_01v8": 0.25 * density,
        "onoise.m.xvco.xref.xmn4.msky130_fd_pr__nfet_01v8.1overf": 0.1 * density,
        "onoise_spectrum": density,
    })


def test_summary_known_answer(tmp_path):
    ring_folder(tmp_path, up=1.02e9, down=0.98e9)
    result = ring_noise.summarise(tmp_path, 1.8)
    slope = 0.04 / (30e-6 / 6e-4)
    assert result["slope"] == pytest.approx(slope, rel=0.01)
    assert result["jitter_ps"] == pytest.approx(analytic_white(1e-15, slope) * 1e12, rel=0.02)
    assert result["groups"]["fixed share"]["jitter_ps"] == pytest.approx(math.sqrt(0.75) * result["jitter_ps"], rel=1e-3)
    assert result["groups"]["reference"]["jitter_ps"] == pytest.approx(0.5 * result["jitter_ps"], rel=1e-3)


def test_summary_refuses_swapped_injection_runs(tmp_path):
    ring_folder(tmp_path, up=0.98e9, down=1.02e9)
    with pytest.raises(NoiseError):
        ring_noise.summarise(tmp_path, 1.8)


def test_summary_fails_without_its_operating_point(tmp_path):
    ring_folder(tmp_path, up=1.02e9, down=0.98e9)
    (tmp_path / "ring_op.txt").unlink()
    with pytest.raises(MeasureError):
        ring_noise.summarise(tmp_path, 1.8)


def test_header_takes_a_crossing():
    header, vdd = ring_noise.corner_header("ss_hot", temp=-40, vdd=1.71)
    assert ".temp -40" in header and ".temp 100" not in header
    assert vdd == pytest.approx(1.71) and ".param vdd=1.71" in header
