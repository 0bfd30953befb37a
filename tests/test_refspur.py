import math

import numpy as np
import pytest

from benches import refspur
from benches.measure import MeasureError
from tests.wrdata import write_wrdata

PERIOD = refspur.REFERENCE_PERIOD
KVCO = 140e6
VDD = 1.8


def vtune_wave(cycles=6, tones=(), drift_per_cycle=0.0, step=10e-12):
    """Time and vtune: 0.8 V, sines of (amplitude, harmonic number, phase), and a linear drift."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    value = 0.8 + drift_per_cycle * time / PERIOD
    for amplitude, harmonic, phase in tones:
        value = value + amplitude * np.sin(2 * np.pi * harmonic * refspur.F_REF * time + phase)
    return time, value


def window_levels(time, value, start=PERIOD, cycles=4):
    amplitudes, drift, ripple = refspur.window_spectrum(time, value, start, cycles)
    levels, between = refspur.harmonic_spurs(amplitudes, cycles, KVCO)
    return levels, between, drift, ripple


def fm_dbc(amplitude, frequency):
    # typed in from the narrow-band FM rule, independently of the code
    return 20 * math.log10(KVCO * amplitude / (2 * frequency))


# spur from a known ripple
def test_sine_at_the_reference_gives_its_sideband():
    time, value = vtune_wave(tones=[(10e-6, 1, 0.3)])
    levels, _, _, ripple = window_levels(time, value)
    # 140 MHz/V times 10 uV is 1.4 kHz of deviation, index 2.8e-5 at 50 MHz, sideband -97.1 dBc
    assert levels[0] == pytest.approx(-97.08, abs=0.02)
    assert levels[0] == pytest.approx(fm_dbc(10e-6, 50e6), abs=0.02)
    assert ripple == pytest.approx(20e-6, rel=1e-3)
    assert max(levels[1:]) < levels[0] - 60


def test_sine_at_twice_the_reference_lands_on_the_second_harmonic():
    time, value = vtune_wave(tones=[(10e-6, 2, 1.1)])
    levels, _, _, _ = window_levels(time, value)
    assert levels[1] == pytest.approx(-103.10, abs=0.02)
    assert levels[1] == pytest.approx(fm_dbc(10e-6, 100e6), abs=0.02)
    assert levels[0] < levels[1] - 60


def test_spur_scales_with_amplitude_gain_and_frequency():
    base = refspur.spur_dbc(KVCO, 10e-6, 50e6)
    assert refspur.spur_dbc(KVCO, 20e-6, 50e6) - base == pytest.approx(6.02, abs=0.01)
    assert refspur.spur_dbc(2 * KVCO, 10e-6, 50e6) - base == pytest.approx(6.02, abs=0.01)
    assert refspur.spur_dbc(KVCO, 10e-6, 100e6) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, frequency", [(0, 1e-6, 50e6), (-KVCO, 1e-6, 50e6), (KVCO, 0.0, 50e6),
                                                        (KVCO, float("nan"), 50e6), (KVCO, 1e-6, 0.0)])
def test_spur_needs_a_gain_an_amplitude_and_a_frequency(kvco, amplitude, frequency):
    with pytest.raises(MeasureError):
        refspur.spur_dbc(kvco, amplitude, frequency)


# worst of the harmonics
def test_worst_is_the_fundamental_when_it_is_higher():
    time, value = vtune_wave(tones=[(10e-6, 1, 0.0), (8e-6, 2, 0.5)])
    levels, _, _, _ = window_levels(time, value)
    harmonic, level = refspur.worst_harmonic(levels)
    assert harmonic == 1
    assert level == pytest.approx(fm_dbc(10e-6, 50e6), abs=0.02)


def test_worst_is_the_second_harmonic_when_it_is_higher():
    # 30 uV at 100 MHz is 3.5 dB above 10 uV at 50 MHz
    time, value = vtune_wave(tones=[(10e-6, 1, 0.0), (30e-6, 2, 0.5)])
    levels, _, _, _ = window_levels(time, value)
    harmonic, level = refspur.worst_harmonic(levels)
    assert harmonic == 2
    assert level == pytest.approx(fm_dbc(30e-6, 100e6), abs=0.02)


def test_worst_of_equal_levels_is_the_lower_harmonic():
    assert refspur.worst_harmonic([-100.0, -100.0, -120.0]) == (1, -100.0)
    assert refspur.worst_harmonic([-120.0, -100.0, -100.0]) == (2, -100.0)


def test_worst_needs_finite_levels():
    with pytest.raises(MeasureError):
        refspur.worst_harmonic([])
    with pytest.raises(MeasureError):
        refspur.worst_harmonic([-100.0, float("nan")])


def test_a_tone_between_harmonics_is_reported_apart():
    # a quarter of the reference, as a dither of the trim with a period of four cycles would give
    time, value = vtune_wave(tones=[(10e-6, 1, 0.0), (10e-6, 0.25, 0.0)])
    levels, between, _, _ = window_levels(time, value)
    assert levels[0] == pytest.approx(fm_dbc(10e-6, 50e6), abs=0.02)
    assert between == pytest.approx(fm_dbc(10e-6, 12.5e6), abs=0.02)


# drift
@pytest.mark.parametrize("drift", [50e-6, -50e-6])
def test_linear_drift_is_removed_and_reported(drift):
    time, value = vtune_wave(tones=[(10e-6, 1, 0.3), (5e-6, 3, 0.0)], drift_per_cycle=drift)
    levels, between, measured, _ = window_levels(time, value)
    assert levels[0] == pytest.approx(fm_dbc(10e-6, 50e6), abs=0.02)
    assert levels[2] == pytest.approx(fm_dbc(5e-6, 150e6), abs=0.02)
    assert between < levels[0] - 60
    # the last cycle's mean less the first's, three cycles apart
    assert measured == pytest.approx(3 * drift, rel=1e-4)


def test_window_must_lie_inside_the_run():
    time, value = vtune_wave(cycles=4)
    with pytest.raises(MeasureError):
        refspur.window_spectrum(time, value, PERIOD, 4)


# files
def lock_columns(cycles=6, charge=0.2e-15, step=10e-12):
    """A run in the form of the lock deck: a triangle of pump current 0.2 ns wide 0.4 ns after each
    reference edge, carrying charge, and ref_dtc and div_out rising over 60 ps from the first edge
    plus whole cycles."""
    time = np.arange(0, refspur.FIRST_EDGE + cycles * PERIOD, step)
    phase = (time - refspur.FIRST_EDGE) % PERIOD
    edge = VDD * np.clip(phase / 60e-12, 0, 1) * (phase < 5e-9) * (time >= refspur.FIRST_EDGE)
    pulse = np.clip(1 - np.abs(phase - 0.5e-9) / 0.1e-9, 0, None) * (time >= refspur.FIRST_EDGE)
    current = pulse * charge / 0.1e-9
    return {"time": time, "pump_current": current, "trim": np.full(time.size, 0.9), "v(ref_dtc)": edge,
            "v(div_out)": edge, "v(vtune)": np.full(time.size, 0.8)}


def test_run_gives_the_charge_of_each_cycle(tmp_path):
    path = tmp_path / "refspur_lock.txt"
    write_wrdata(path, lock_columns())
    data, starts = refspur.read_run(path, VDD, 5)
    assert starts.size == 6
    assert starts[0] == pytest.approx(refspur.FIRST_EDGE + 30e-12 - refspur.CYCLE_LEAD, abs=1e-12)
    assert np.diff(starts) == pytest.approx(np.full(5, PERIOD), abs=1e-12)
    charges = refspur.cycle_charges(data["time"], data["pump_current"], starts)
    assert charges == pytest.approx(np.full(5, 0.2e-15), rel=1e-3)
    assert refspur.cycle_means(data["time"], data["trim"], starts) == pytest.approx(np.full(5, 0.9))


def test_run_with_fewer_cycles_than_asked_fails(tmp_path):
    path = tmp_path / "refspur_lock.txt"
    write_wrdata(path, lock_columns(cycles=3))
    with pytest.raises(MeasureError):
        refspur.read_run(path, VDD, 5)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        refspur.read_run(tmp_path / "refspur_lock.txt", VDD, 5)


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "refspur_lock.txt"
    write_wrdata(path, lock_columns())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        refspur.read_run(path, VDD, 5)


def test_run_file_without_vtune_fails(tmp_path):
    path = tmp_path / "refspur_lock.txt"
    columns = lock_columns()
    del columns["v(vtune)"]
    write_wrdata(path, columns)
    with pytest.raises(MeasureError):
        refspur.read_run(path, VDD, 5)


# search and lock point
def test_secant_finds_the_zero_of_the_charge():
    # 100 uA a second of delay, zero at +12 ps
    offset, slope = refspur.secant_offset((0.0, -1.2e-15), (10e-12, -0.2e-15))
    assert offset == pytest.approx(12e-12, rel=1e-9)
    assert slope == pytest.approx(100e-6, rel=1e-9)
    offset, slope = refspur.secant_offset((-10e-12, -0.2e-15), (0.0, 0.8e-15))
    assert offset == pytest.approx(-8e-12, rel=1e-9)


def test_secant_refuses_a_falling_charge():
    # up and dn swapped: a later divider edge takes charge out
    with pytest.raises(refspur.SpurError):
        refspur.secant_offset((0.0, 1.0e-15), (10e-12, 0.0))
    with pytest.raises(refspur.SpurError):
        refspur.secant_offset((0.0, 1.0e-15), (0.0, 0.5e-15))


def test_second_point_steps_towards_zero_charge_by_at_least_the_minimum():
    assert refspur.second_point(-1.2e-15) == pytest.approx(12e-12)
    assert refspur.second_point(2.0e-15) == pytest.approx(-20e-12)
    assert refspur.second_point(-0.03e-15) == pytest.approx(refspur.SEARCH_STEP)
    assert refspur.second_point(0.03e-15) == pytest.approx(-refspur.SEARCH_STEP)


def test_lock_curve_gives_the_lock_voltage_and_gain():
    # 912.5 MHz at 0.8 V, 140 MHz/V there, bending by 20 MHz/V^2
    def curve(v):
        return 912.5e6 + 140e6 * (v - 0.8) + 20e6 * (v - 0.8) ** 2
    tunes = [0.72, 0.77, 0.82]
    vtune, kvco = refspur.lock_curve(tunes, [curve(v) for v in tunes], 912.5e6)
    assert vtune == pytest.approx(0.8, abs=1e-6)
    assert kvco == pytest.approx(140e6, rel=1e-6)


def test_lock_curve_refuses_a_falling_band():
    with pytest.raises(refspur.SpurError):
        refspur.lock_curve([0.7, 0.75, 0.8], [920e6, 912e6, 905e6], 912.5e6)


def test_lock_curve_refuses_a_band_that_tops_out_below_the_target():
    # rising through the points, with its top of 910 MHz at 0.8 V
    def curve(v):
        return 905e6 + 100e6 * (v - 0.7) - 500e6 * (v - 0.7) ** 2
    with pytest.raises(refspur.SpurError):
        refspur.lock_curve([0.7, 0.75, 0.8 - 1e-3], [curve(v) for v in (0.7, 0.75, 0.8 - 1e-3)], 912.5e6)


def test_drift_of_a_steady_charge_ends_as_a_ramp_of_all_capacitors():
    ladder = (8.5e3, 107e-12, 1.8e-12, 19e3, 0.5e-12)
    total = ladder[1] + ladder[2] + ladder[4]
    late = refspur.drift_per_charge(ladder, 100, 3)
    assert late / 2 == pytest.approx(1 / total, rel=0.01)
    # early on the charge builds up across R1 first, so vtune moves faster than the ramp
    assert refspur.drift_per_charge(ladder, 2, 3) > late


# netlist
def test_cp_source_tells_the_extraction_from_the_schematic():
    schematic = "* cp\n.subckt cp_main a b\n.ends\n.subckt cp up upb dn dnb ref_clk pump_enable ibias vctrl vdd vss\n.ends\n"
    extracted = "* cp, extracted by Magic\n.subckt cp up upb dn dnb ref_clk pump_enable ibias vctrl vdd vss\n.ends cp\n"
    assert refspur.cp_source(schematic) == "schematic"
    assert refspur.cp_source(extracted) == "extracted"
    assert refspur.cp_source(extracted.replace("by Magic", "by the project")) == "extracted"
    with pytest.raises(refspur.SpurError):
        refspur.cp_source("* pfd\n.subckt pfd ref_dtc div_out up upb dn dnb vdd vss\n.ends\n")
