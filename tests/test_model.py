"""The continuous-time model and its noise against closed forms, and the parameter set's checks."""

import json

import numpy as np
import pytest

from model import continuous, noise
from model.parameters import Parameters

ICP = 100e-6
KVCO = 80e6
RATIO = 18.25
R1 = 14e3
C1 = 62e-12
FAR_REFERENCE = 1e15


def second_order():
    return continuous.ladder(R1, C1, 0.0)


# loop figures
def test_second_order_bandwidth_and_margin_match_closed_form():
    _, _, bandwidth, margin = continuous.second_order_closed_forms(ICP, KVCO, RATIO, R1, C1)
    found_bandwidth, found_margin = continuous.loop_figures(ICP, KVCO, RATIO, second_order(), FAR_REFERENCE)
    assert found_bandwidth == pytest.approx(bandwidth, rel=1e-4)
    assert found_margin == pytest.approx(margin, abs=0.01)


def test_second_order_crossover_is_the_hand_value():
    # |G| at the crossover of R1 alone is Icp R1 Kvco / (2 pi f N): about 0.98 MHz here
    bandwidth, _ = continuous.loop_figures(ICP, KVCO, RATIO, second_order(), FAR_REFERENCE)
    hand = ICP * R1 * KVCO / (2 * np.pi * RATIO)
    assert hand < bandwidth < 1.1 * hand


def test_sampling_delay_takes_half_a_reference_period_of_phase():
    bandwidth, margin = continuous.loop_figures(ICP, KVCO, RATIO, second_order(), FAR_REFERENCE)
    delayed_bandwidth, delayed_margin = continuous.loop_figures(ICP, KVCO, RATIO, second_order(), 50e6)
    assert delayed_bandwidth == pytest.approx(bandwidth, rel=1e-6)
    assert margin - delayed_margin == pytest.approx(180 * bandwidth / 50e6, abs=0.01)


def test_second_order_step_response_matches_closed_form():
    omega_n, zeta, _, _ = continuous.second_order_closed_forms(ICP, KVCO, RATIO, R1, C1 / 6)
    assert zeta < 1
    times = np.linspace(0, 8 / omega_n, 400)
    omega_d = omega_n * np.sqrt(1 - zeta**2)
    expected = np.exp(-zeta * omega_n * times) * (np.cos(omega_d * times)
                                                  - zeta / np.sqrt(1 - zeta**2) * np.sin(omega_d * times))
    found = continuous.phase_step_error(times, ICP, KVCO, RATIO, R1, C1 / 6)
    assert np.max(np.abs(found - expected)) < 1e-3
    assert found[0] == pytest.approx(1.0)


def test_third_pole_costs_margin():
    _, plain = continuous.loop_figures(ICP, KVCO, RATIO, continuous.ladder(R1, C1, C1 / 30), FAR_REFERENCE)
    _, loaded = continuous.loop_figures(ICP, KVCO, RATIO, continuous.ladder(R1, C1, C1 / 30, 10e3, 1.3e-12),
                                        FAR_REFERENCE)
    assert 2 < plain - loaded < 15


def test_two_crossings_fail():
    with pytest.raises(ValueError):
        continuous.unity_gain(lambda f: 1e6 / f * (1 + (f / 1e6)**2))


def test_transimpedance_interpolates_a_power_law_exactly():
    frequency = np.geomspace(1e3, 1e9, 61)
    values = 1e9 / (1j * frequency)
    measured = continuous.Transimpedance(frequency, values)
    assert measured(3.3e5) == pytest.approx(1e9 / (1j * 3.3e5), rel=1e-9)


@pytest.mark.parametrize("frequency, values", [
    ([1e3, 1e4], [1.0, np.nan]),
    ([1e4, 1e3], [1.0, 2.0]),
    ([1e3], [1.0]),
    ([1e3, 1e4, 1e5], [1.0, 2.0]),
])
def test_garbled_transimpedance_fails(frequency, values):
    with pytest.raises(ValueError):
        continuous.Transimpedance(frequency, values)


def test_transimpedance_outside_its_range_fails():
    measured = continuous.Transimpedance([1e3, 1e6], [1.0, 2.0])
    with pytest.raises(ValueError):
        measured(1e7)


# band choice
def curves(preset_low, preset_high):
    vtune = np.array([0.4, 0.85, 1.3])
    return {3: (vtune, preset_low * np.array([0.96, 1.0, 1.04])),
            4: (vtune, preset_high * np.array([0.96, 1.0, 1.04]))}


@pytest.mark.parametrize("target, band", [(0.905e9, 3), (0.935e9, 4)])
def test_search_keeps_the_nearest_band_at_the_preset(target, band):
    assert continuous.lock_point(curves(0.9e9, 0.95e9), target)[0] == band


def test_search_keeps_the_slower_band_on_a_tie():
    assert continuous.search_band({5: 1.0e9, 4: 0.9e9}, 0.95e9) == 4
    assert continuous.search_band({4: 0.9e9, 5: 1.0e9}, 0.95e9) == 4


def test_lock_point_steps_the_band_when_the_curve_falls_short():
    table = curves(0.9e9, 0.95e9)
    table[4] = (table[4][0], np.array([0.96e9, 0.97e9, 0.98e9]))
    band, vtune, kvco = continuous.lock_point(table, 0.93e9)
    assert band == 3
    assert kvco == pytest.approx(0.9e9 * 0.08 / 0.9, rel=1e-6)
    assert 0.85 < vtune < 1.3


def test_lock_point_out_of_reach_fails():
    with pytest.raises(ValueError):
        continuous.lock_point(curves(0.9e9, 0.95e9), 2e9)


# noise
def test_flat_spectrum_integrates_to_its_closed_form():
    offset = np.geomspace(1e3, 1e8, 4000)
    level = 1e-12
    found = noise.integrated_jitter_s(offset, np.full(offset.size, level), 1e9)
    assert found == pytest.approx(np.sqrt(level * (25e6 - 10e3)) / (2 * np.pi * 1e9), rel=1e-3)


def test_one_over_f_squared_integrates_to_its_closed_form():
    offset = np.geomspace(1e3, 1e8, 4000)
    found = noise.integrated_jitter_s(offset, 1e2 / offset**2, 1e9)
    assert found == pytest.approx(np.sqrt(1e2 * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 1e9), rel=2e-3)


def test_offsets_short_of_the_band_fail():
    offset = np.geomspace(20e3, 1e8, 100)
    with pytest.raises(ValueError):
        noise.integrated_jitter_s(offset, np.ones(offset.size), 1e9)


def test_isf_white_is_the_cycle_mean_and_flicker_its_mean_squared():
    sensitivity = np.array([2.0, -2.0, 2.0, -2.0])
    white, (flicker, exponent) = noise.isf_terms(sensitivity, np.full(4, 3.0), np.full(4, 5.0), 0.9, stages=3)
    assert white == pytest.approx(3 * 4.0 * 3.0)
    assert flicker == pytest.approx(0.0)
    assert exponent == 0.9
    _, (flicker, _) = noise.isf_terms(np.full(4, 2.0), np.zeros(4), np.full(4, 5.0), 1.0, stages=3)
    assert flicker == pytest.approx(3 * 2.0**2 * 5.0)


def test_isf_noise_below_zero_fails():
    with pytest.raises(ValueError):
        noise.isf_terms(np.ones(3), np.array([1.0, -1.0, 1.0]), np.zeros(3), 1.0, stages=3)


def test_sampled_spectrum_follows_a_power_law_and_its_end_slopes():
    frequency = np.array([1e3, 1e4, 1e5])
    psd = 1e-10 / frequency
    assert noise.sampled([3e4], frequency, psd)[0] == pytest.approx(1e-10 / 3e4, rel=1e-9)
    assert noise.sampled([1e6], frequency, psd)[0] == pytest.approx(1e-16, rel=1e-9)
    assert noise.sampled([1e2], frequency, psd)[0] == pytest.approx(1e-12, rel=1e-9)


def big_gain(offset):
    return np.full(np.size(offset), 1e6 + 0j)


def test_transfers_well_inside_the_loop():
    offset = np.array([1e4])
    gain = big_gain(offset)
    pump = dict(kind="pump_current", category="pump", frequency_hz=[1e3, 1e8], psd=[1e-24, 1e-24])
    reference = dict(kind="reference_time", category="reference", white_s2=1e-24)
    ring = dict(kind="ring_phase", category="ring", white=1.0)
    pump_out = noise.output_phase_psd(pump, offset, gain, RATIO, ICP, KVCO, 0.9e9, 50e6)
    assert pump_out[0] == pytest.approx(1e-24 * (2 * np.pi * RATIO / ICP)**2, rel=1e-5)
    reference_out = noise.output_phase_psd(reference, offset, gain, RATIO, ICP, KVCO, 0.9e9, 50e6)
    assert reference_out[0] == pytest.approx(2e-24 / 50e6 * (2 * np.pi * 0.9e9)**2, rel=1e-5)
    ring_out = noise.output_phase_psd(ring, offset, gain, RATIO, ICP, KVCO, 0.9e9, 50e6)
    assert ring_out[0] == pytest.approx(1 / (2 * np.pi * 1e4)**2 / 1e12, rel=1e-5)


def test_tune_voltage_reaches_the_output_through_the_ring_gain():
    offset = np.array([1e7])
    source = dict(kind="tune_voltage", category="filter", frequency_hz=[1e3, 1e8], psd=[4e-16, 4e-16])
    found = noise.output_phase_psd(source, offset, np.zeros(1, dtype=complex), RATIO, ICP, KVCO, 0.9e9, 50e6)
    assert found[0] == pytest.approx(4e-16 * (KVCO / 1e7)**2)


@pytest.mark.parametrize("source", [
    dict(kind="ring_phase", category="nowhere", white=1.0),
    dict(kind="shot", category="ring", white=1.0),
    dict(kind="pump_current", category="pump", frequency_hz=[1e3, 1e8]),
])
def test_unknown_or_incomplete_sources_fail(source):
    offset = np.geomspace(1e3, 1e8, 50)
    with pytest.raises(ValueError):
        noise.jitter_by_category({"source": source}, offset, big_gain(offset), RATIO, ICP, KVCO, 0.9e9, 50e6)


def test_categories_add_as_powers():
    offset = np.geomspace(1e3, 1e8, 400)
    gain = np.zeros(offset.size, dtype=complex)
    sources = {"a": dict(kind="ring_phase", category="ring", white=1.0),
               "b": dict(kind="ring_phase", category="bias", white=3.0)}
    jitter, _ = noise.jitter_by_category(sources, offset, gain, RATIO, ICP, KVCO, 0.9e9, 50e6)
    assert jitter["total"] == pytest.approx(np.hypot(jitter["ring"], jitter["bias"]), rel=1e-9)
    assert jitter["bias"] == pytest.approx(np.sqrt(3) * jitter["ring"], rel=1e-9)
    assert jitter["pump"] == 0


# parameters
def example_parameters():
    vtune = np.array([0.4, 0.85, 1.3])
    return Parameters(
        corner="tt", vdd=1.8, temp=27, f_ref_hz=50e6,
        band_curves={8: (vtune, np.array([0.88e9, 0.915e9, 0.95e9]))}, divider_delay_s=330e-12,
        dtc_delay_s=np.tile(np.linspace(1.17e-9, 2.64e-9, 128), (4, 1)), pfd_reset_s=310e-12,
        icp_up_a=98.4e-6, icp_dn_a=98.3e-6, pump_leak_a=1e-9, r1_ohm=14e3, c1_f=61.8e-12, c2_f=2.1e-12,
        r3_ohm=10e3, c3_f=1.3e-12, vpreset_v=0.85, bbpd_offset_s=-10e-12, bbtrim_step_s=1.5e-12,
        bbtrim_zero_code=64, bbpd_jitter_s=1e-12, bias_startup_s=1e-6,
        filter_response=dict(frequency_hz=[1e3, 1e6], real_ohm=[1.0, 2.0], imag_ohm=[-3.0, -4.0]),
        static_phase_error_s=-5e-12,
        noise={"ring stages": dict(kind="ring_phase", category="ring", white=1.0, flicker=[[2.0, 0.9]])})


def test_parameters_round_trip():
    parameters = example_parameters()
    again = Parameters.from_json(parameters.to_json())
    assert again.icp_up_a == parameters.icp_up_a
    assert again.ring_hz(8, 0.85) == pytest.approx(0.915e9)
    assert again.noise == parameters.noise


def test_missing_parameter_fails():
    data = json.loads(example_parameters().to_json())
    del data["filter_response"]
    with pytest.raises(ValueError):
        Parameters.from_json(json.dumps(data))


@pytest.mark.parametrize("name, value", [
    ("icp_up_a", "98 uA"), ("icp_dn_a", -98e-6), ("c1_f", None), ("divider_delay_s", float("nan")),
    ("static_phase_error_s", "none"),
])
def test_garbled_parameter_fails(name, value):
    data = json.loads(example_parameters().to_json())
    data[name] = value
    with pytest.raises(ValueError):
        Parameters.from_json(json.dumps(data))


def test_short_dtc_table_fails():
    data = json.loads(example_parameters().to_json())
    data["dtc_delay_s"] = data["dtc_delay_s"][:3]
    with pytest.raises(ValueError):
        Parameters.from_json(json.dumps(data))


def test_band_curve_running_backwards_fails():
    data = json.loads(example_parameters().to_json())
    data["band_curves"]["8"][0] = [1.3, 0.85, 0.4]
    with pytest.raises(ValueError):
        Parameters.from_json(json.dumps(data))


# filter choice
def test_vtoi_lag_takes_its_own_phase_off_the_margin():
    from model import filter_choice

    frequency = np.geomspace(1e3, 1e9, 121)
    pole = 20e6
    lag = continuous.Transimpedance(frequency, 1 / (1 + 1j * frequency / pole))
    values = (8.5e3, 108e-12, 1.8e-12, 19e3, 0.5e-12)
    flat_cases = [(ICP, 136e6, 18.25, 1.0, 1.0, filter_choice.flat)]
    lag_cases = [(ICP, 136e6, 18.25, 1.0, 1.0, lag)]
    flat_bandwidth, flat_margin = filter_choice.figures(values, flat_cases, 50e6)
    lag_bandwidth, lag_margin = filter_choice.figures(values, lag_cases, 50e6)
    assert lag_bandwidth[0] == pytest.approx(flat_bandwidth[0], rel=0.01)
    expected = np.degrees(np.arctan(lag_bandwidth[0] / pole))
    assert flat_margin[0] - lag_margin[0] == pytest.approx(expected, rel=0.05)


def test_vtoi_file_missing_or_garbled_fails(tmp_path):
    from model import filter_choice

    with pytest.raises(ValueError):
        filter_choice.read_vtoi(tmp_path / "vtoi.json")
    (tmp_path / "vtoi.json").write_text(json.dumps({"frequency_hz": [1e3, 1e4], "real": [1.0]}))
    with pytest.raises(ValueError):
        filter_choice.read_vtoi(tmp_path / "vtoi.json")
