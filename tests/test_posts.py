import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError
from tests.wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def load_post(name):
    spec = importlib.util.spec_from_file_location(f"{name}_post", ROOT / "benches" / f"{name}_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


osc = load_post("osc")
pump = load_post("pump")
dtc = load_post("dtc")
divider = load_post("divider")
lpf = load_post("lpf")
bias = load_post("bias")
outbuf = load_post("outbuf")


# waveforms
def square(t, period, rise, fall, high, start=0.0):
    """0 to VDD trapezoid rising at start + k period; rise and fall are 0 to 100 % times."""
    phase = np.mod(t - start, period)
    wave = VDD * (np.clip(phase / rise, 0, 1) - np.clip((phase - high) / fall, 0, 1))
    return np.where(t < start, 0.0, wave)


def pwl(t, corners):
    times, values = zip(*corners)
    return np.interp(t, times, values)


def steps(changes, initial, edge=0.1e-9):
    """Corners of a level that moves to each (time, value) in changes over edge seconds."""
    corners = [(0.0, initial)]
    level = initial
    for time, value in changes:
        corners += [(time, level), (time + edge, value)]
        level = value
    return corners


def grid(*corner_lists, stop):
    """Time points at every corner, so that linear interpolation of the waveforms is exact."""
    times = {0.0, stop}
    for corners in corner_lists:
        times.update(time for time, _ in corners if 0.0 <= time <= stop)
    return np.array(sorted(times))


def figures_of(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


# outbuf
def outbuf_run(rise=75e-12, fall=50e-12, stop=12e-9):
    t = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    phase = np.mod(t, 1e-9)
    return {
        "time": t,
        "in_wave": square(t, 1e-9, 60e-12, 60e-12, 0.45e-9),
        "out_wave": square(t, 1e-9, rise, fall, 0.45e-9, start=240e-12),
        # 3 mA for half of every period, 1 mA in the other half: 2 mA mean
        "supply_current": np.where(phase < 0.5e-9, -3e-3, -1e-3),
        "supply_wave": np.full_like(t, VDD),
    }


def test_outbuf_known_edges_delay_and_duty():
    result = outbuf.figures(outbuf_run())
    assert result["rise_ps"] == pytest.approx(60.0, abs=0.01)
    assert result["fall_ps"] == pytest.approx(40.0, abs=0.01)
    # rise 240 + 37.5 - 30 ps, fall 240 + 25 - 30 ps
    assert result["delay_ps"] == pytest.approx(241.25, abs=0.01)
    # high from 37.5 ps into the period to 450 + 25 ps
    assert result["duty_pct"] == pytest.approx(43.75, abs=0.01)
    assert result["outbuf_power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_outbuf_rise_and_fall_are_not_swapped():
    result = outbuf.figures(outbuf_run(rise=50e-12, fall=75e-12))
    assert result["rise_ps"] == pytest.approx(40.0, abs=0.01)
    assert result["fall_ps"] == pytest.approx(60.0, abs=0.01)


def test_outbuf_fails_on_a_short_run_or_a_dead_output():
    with pytest.raises(MeasureError):
        outbuf.figures(outbuf_run(stop=10e-9))
    data = outbuf_run()
    data["out_wave"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        outbuf.figures(data)


def test_outbuf_main_prints_figures_and_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = outbuf_run()
    write_wrdata(tmp_path / "outbuf_tran.txt", {name: values[::10] for name, values in data.items()})
    outbuf.main()
    printed = figures_of(capsys.readouterr().out)
    assert list(printed) == ["rise_ps", "fall_ps", "delay_ps", "duty_pct", "outbuf_power_mw"]
    assert printed["fall_ps"] == pytest.approx(40.0, abs=0.01)

    del data["supply_wave"]
    write_wrdata(tmp_path / "outbuf_tran.txt", {name: values[::10] for name, values in data.items()})
    with pytest.raises(MeasureError, match="supply_wave"):
        outbuf.main()
    (tmp_path / "outbuf_tran.txt").unlink()
    with pytest.raises(MeasureError):
        outbuf.main()


# osc
def ring_run(freq, settle_freq=None, points=50, current=-0.5e-3, supply=VDD):
    """A sine at freq after the settling time, at settle_freq before it."""
    settle_freq = settle_freq or freq
    t = np.linspace(0, osc.SETTLE + 10 / freq, int(points * (osc.SETTLE * freq + 10)) + 1)
    early = 2 * np.pi * settle_freq * np.minimum(t, osc.SETTLE)
    late = 2 * np.pi * freq * np.maximum(t - osc.SETTLE, 0)
    return {
        "time": t,
        "vco_wave": supply / 2 * (1 + np.sin(early + late)),
        "supply_current": np.full_like(t, current),
        "supply_wave": np.full_like(t, supply),
    }


def test_osc_run_frequency_after_settling_and_power():
    freq, power = osc.run_figures(ring_run(912.5e6, settle_freq=450e6, points=400))
    assert freq == pytest.approx(912.5e6, rel=1e-4)
    assert power == pytest.approx(0.9, rel=1e-6)


def band_table(low_band=0, tune_gain=0.14, step=1.052, middle_gain=None):
    """Bands step apart, each exp(tune_gain v), optionally with another band at the bottom."""
    table = {}
    for band in osc.BANDS:
        rank = {low_band: 0, 0: low_band}.get(band, band)
        gain = middle_gain if middle_gain and band == osc.MIDDLE_BAND else tune_gain
        for tune in set(osc.BAND_POINTS) | (set(osc.MIDDLE_POINTS) if band == osc.MIDDLE_BAND else set()):
            table[band, tune] = (0.55e9 * step ** rank * np.exp(gain * (tune - osc.LOW_END)), 1.5)
    return table


SUPPLY_RUNS = {1.71: 0.9e9, 1.89: 0.9e9 * 1.0018}


def test_osc_coverage_takes_the_extreme_bands_in_any_code_order():
    span = np.exp(0.14 * 0.9)
    for low_band in (0, 7):
        result = osc.figures(band_table(low_band), SUPPLY_RUNS)
        assert result["f_low_ghz"] == pytest.approx(0.55)
        assert result["f_high_ghz"] == pytest.approx(0.55 * 1.052 ** 15 * span)
        assert result["overlap_min_pct"] == pytest.approx(100 * (span - 1.052) / (span - 1))


def test_osc_gain_of_an_exponential_curve_is_flat():
    result = osc.figures(band_table(tune_gain=0.14), SUPPLY_RUNS)
    # central difference over 0.35 V of exp(k v), as a share of f at the centre
    assert result["kvco_pct_per_v"] == pytest.approx(100 * 2 * np.sinh(0.175 * 0.14) / 0.35)
    assert result["gain_flatness_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["kvco_band_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["vco_power_mw"] == pytest.approx(1.5)


def test_osc_flatness_catches_a_steep_segment_at_either_end():
    gains = (0.12, 0.12, 0.12, 0.15)
    for order in (gains, gains[::-1]):
        table = band_table(tune_gain=0.12)
        freq = 0.9e9
        for index, tune in enumerate(osc.MIDDLE_POINTS):
            if index:
                freq *= np.exp(order[index - 1] * 0.175)
            table[osc.MIDDLE_BAND, tune] = (freq, 1e-3)
        segment = [100 * 2 * np.sinh(0.0875 * gain) / 0.175 for gain in (0.12, 0.15)]
        kvco = 100 * 2 * np.sinh(0.175 * 0.12) / 0.35
        result = osc.figures(table, SUPPLY_RUNS)
        assert result["kvco_pct_per_v"] == pytest.approx(kvco)
        assert result["gain_flatness_pct"] == pytest.approx((segment[1] - segment[0]) / kvco * 100)


def test_osc_band_spread_finds_one_band_of_twice_the_gain():
    result = osc.figures(band_table(middle_gain=0.28), SUPPLY_RUNS)
    # every band's gain from its own 0.5 and 1.2 V points
    plain = 100 * 2 * np.sinh(0.35 * 0.14) / 0.7
    steep = 100 * 2 * np.sinh(0.35 * 0.28) / 0.7
    mean = (15 * plain + steep) / 16
    assert result["kvco_band_spread_pct"] == pytest.approx((steep - plain) / mean * 100)


def test_osc_supply_pushing_is_a_magnitude_in_either_direction():
    rising = osc.figures(band_table(), {1.71: 0.9e9, 1.89: 0.9e9 * 1.009})
    falling = osc.figures(band_table(), {1.71: 0.9e9 * 1.009, 1.89: 0.9e9})
    # 0.9 % over 0.18 V of the mean frequency
    expected = 0.009 / 0.18 / (1.009 + 1) * 2 * 100
    assert rising["supply_pushing_pct_per_v"] == pytest.approx(expected)
    assert falling["supply_pushing_pct_per_v"] == pytest.approx(expected)


def write_osc_runs(folder, table, supply_runs):
    for (band, tune), (freq, _) in table.items():
        write_wrdata(folder / f"osc_{band}_{tune:g}.txt", ring_run(freq, points=20))
    for supply, freq in supply_runs.items():
        write_wrdata(folder / f"osc_supply_{supply:g}.txt", ring_run(freq, points=20, supply=supply))


def test_osc_main_writes_the_table_and_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = band_table()
    write_osc_runs(tmp_path, table, {1.71: 0.9e9, 1.89: 0.909e9})
    osc.main()
    printed = figures_of(capsys.readouterr().out)
    assert printed["f_low_ghz"] == pytest.approx(0.55, rel=1e-4)
    assert printed["vco_power_mw"] == pytest.approx(0.9, rel=1e-4)
    assert printed["supply_pushing_pct_per_v"] == pytest.approx(0.01 / 0.18 / 1.005 * 100, rel=0.01)
    rows = (tmp_path / "osc_table.txt").read_text().splitlines()
    assert rows[0].startswith("#") and len(rows) == 1 + len(table)
    band, tune, freq = (float(value) for value in rows[1].split())
    assert (band, tune) == (0, 0.4) and freq == pytest.approx(0.55, rel=1e-4)
    assert len([row for row in rows[1:] if row.startswith("3 ")]) == len(osc.BAND_POINTS)

    (tmp_path / "osc_8_1.025.txt").unlink()
    with pytest.raises(MeasureError, match="osc_8_1.025"):
        osc.main()


def test_osc_main_fails_without_a_supply_run_or_on_a_dead_ring(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = band_table()
    write_osc_runs(tmp_path, table, {1.71: 0.9e9})
    with pytest.raises(MeasureError, match="osc_supply_1.89"):
        osc.main()

    write_osc_runs(tmp_path, table, {1.71: 0.9e9, 1.89: 0.909e9})
    dead = ring_run(0.9e9, points=20)
    dead["vco_wave"] = np.full_like(dead["time"], 0.2)
    write_wrdata(tmp_path / "osc_12_0.5.txt", dead)
    with pytest.raises(MeasureError, match="rising crossings"):
        osc.main()


# divider
def divider_run(ratios, late_period=None):
    """Clock at 0.6 ns, div_out rising 330 ps after the clock edge that ends each period.

    Period k counts ratios[k] clock cycles, unless it is late_period, which runs one
    cycle long. Its p pins change 1 ns after the edge that opens it.
    """
    period = 0.6e-9
    edges = [3]
    for index, ratio in enumerate(ratios):
        edges.append(edges[-1] + ratio + (1 if index == late_period else 0))
    stop = (edges[-1] + 4) * period
    out = [(0.0, 0.0)]
    for count in edges:
        time = count * period + 330e-12
        out += [(time, 0.0), (time + 80e-12, VDD), (time + 2e-9, VDD), (time + 2.08e-9, 0.0)]
    bits = {name: [(0.0, 0.0)] for name in divider.RATIO_BITS}
    for count, ratio in zip(edges, ratios):
        time = count * period + 330e-12 + 1e-9
        for bit, name in enumerate(divider.RATIO_BITS):
            level = VDD * ((ratio - 16) >> bit & 1)
            bits[name] += [(time, bits[name][-1][1]), (time + 80e-12, level)]
    t = np.arange(0, stop, 12e-12)
    return {
        "time": t,
        "clock_wave": square(t, period, 50e-12, 50e-12, period / 2),
        "out_wave": pwl(t, out),
        **{name: pwl(t, corners) for name, corners in bits.items()},
        "supply_current": np.full_like(t, -0.15e-3),
        "supply_wave": np.full_like(t, VDD),
    }


RATIO_STEPS = (17, 16, 17, 18, 19, 20, 19, 18, 17, 16)


def test_divider_counts_every_ratio_right():
    result, lines = divider.figures(divider_run(RATIO_STEPS))
    assert result["count_errors"] == 0 and lines == []
    assert result["periods_checked"] == len(RATIO_STEPS) - 1
    assert result["ratios_checked"] == 5
    assert result["div_power_mw"] == pytest.approx(0.27)


def test_divider_catches_a_period_one_cycle_long():
    result, lines = divider.figures(divider_run(RATIO_STEPS, late_period=4))
    assert result["count_errors"] == 1
    assert lines == [lines[0]] and "20 input cycles, ratio 19" in lines[0]


def test_divider_ratio_bits_have_their_weights():
    data = divider_run(RATIO_STEPS)
    t = data["time"]
    for bit, name in enumerate(divider.RATIO_BITS):
        pins = {other: np.zeros_like(t) for other in divider.RATIO_BITS}
        pins[name] = np.full_like(t, VDD)
        assert divider.ratio_at({"time": t, **pins}, t[-1] / 2, VDD) == 16 + (1 << bit)


def test_divider_fails_on_a_dead_output_or_a_missing_file(tmp_path, monkeypatch):
    data = divider_run(RATIO_STEPS)
    data["out_wave"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        divider.figures(data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider.main()


# dtc
def dtc_delays(bumps=()):
    """Delay of each code in s: 1300 ps plus 11.5 ps a code, with bumps as (code, ps)."""
    delay = 1300.0 + 11.5 * np.arange(dtc.CODES)
    for code, size in bumps:
        delay[code] += size
    return delay * 1e-12


def dtc_run(delay, extra_rise=None):
    """ref_buf at 50 MHz from 1.5 ns; ref_dtc rises delay[k - 2] after edge k, 1250 ps outside the sweep."""
    starts = 1.5e-9 + 20e-9 * np.arange(2 + dtc.CODES)
    stop = starts[-1] + 10e-9
    waves = {"v(ref_buf)": [(0.0, 0.0)], "v(ref_clk)": [(0.0, 0.0)], "v(ref_dtc)": [(0.0, 0.0)]}
    for index, start in enumerate(starts):
        code = index - 2
        late = delay[code] if 0 <= code < dtc.CODES else 1250e-12
        for name, at, edge in (("v(ref_buf)", start, 62.5e-12), ("v(ref_clk)", start - 100e-12, 100e-12),
                               ("v(ref_dtc)", start + late, 50e-12)):
            rise = at - edge / 2
            waves[name] += [(rise, 0.0), (rise + edge, VDD), (rise + 9e-9, VDD), (rise + 9e-9 + edge, 0.0)]
    if extra_rise is not None:
        waves["v(ref_dtc)"] = sorted(waves["v(ref_dtc)"] + [(extra_rise, 0.0), (extra_rise + 50e-12, VDD),
                                                           (extra_rise + 0.5e-9, VDD), (extra_rise + 0.55e-9, 0.0)])
    t = grid(*waves.values(), stop=stop)
    data = {"time": t, **{name: pwl(t, corners) for name, corners in waves.items()}}
    data["i(vsup_refbuf)"] = np.full_like(t, -10e-6)
    data["i(vsup_dtc)"] = np.full_like(t, -0.1e-3)
    return data


def test_dtc_linearity_known_answer():
    result = dtc.figures(dtc_delays() * 1e12)
    assert result["range_ps"] == pytest.approx(127 * 11.5)
    assert result["step_ps"] == pytest.approx(11.5)
    assert result["inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["dtc_delay0_ps"] == pytest.approx(1300.0)


def test_dtc_inl_is_the_worst_of_either_sign():
    for bumps in (((40, -3.0), (90, 2.0)), ((40, 2.0), (90, -3.0))):
        assert dtc.figures(dtc_delays(bumps) * 1e12)["inl_ps"] == pytest.approx(3.0)


def test_dtc_codes_start_at_the_third_reference_edge():
    data = dtc_run(dtc_delays(((40, 3.0),)))
    reference, output = dtc.sweep_edges(data, VDD)
    delay = dtc.code_delays(reference, output)
    assert delay[0] == pytest.approx(1300.0, abs=1e-3)
    assert delay[40] == pytest.approx(1763.0, abs=1e-3)
    assert delay[-1] == pytest.approx(1300.0 + 127 * 11.5, abs=1e-3)


def test_dtc_edge_time_and_a_second_rise_in_a_cycle():
    data = dtc_run(dtc_delays())
    assert dtc.edge_time(data["time"], data["v(ref_buf)"], VDD, 30e-9) == pytest.approx(50e-12)
    with pytest.raises(MeasureError):
        dtc.sweep_edges(dtc_run(dtc_delays(), extra_rise=105e-9), VDD)


def test_dtc_main_writes_the_table_and_needs_the_supply(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "dtc_wave.txt", dtc_run(dtc_delays(((40, 3.0),))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    dtc.main()
    output = capsys.readouterr().out
    printed = figures_of(output)
    assert printed["range_ps"] == pytest.approx(1460.5, abs=1e-3)
    assert printed["inl_ps"] == pytest.approx(3.0, abs=1e-3)
    assert "ref_clk duty cycle 45.00 %" in output
    rows = (tmp_path / "dtc_table.txt").read_text().splitlines()
    assert len(rows) == 1 + dtc.CODES and rows[41] == "40 1763.000"

    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        dtc.main()


# lpf
R1, C1, C2, R3, C3 = 14e3, 61.9e-12, 2.07e-12, 10e3, 1.33e-12


def filter_response(f, c2=C2):
    s = 2j * np.pi * f
    admittance = s * c2 + s * C1 / (1 + s * R1 * C1) + s * C3 / (1 + s * R3 * C3)
    z_in = 1 / admittance
    return z_in, z_in / (1 + s * R3 * C3)


def filter_poles(c2=C2):
    tz, t3 = R1 * C1, R3 * C3
    # admittance times (1 + s tz)(1 + s t3) / s, highest power first
    polynomial = np.polyadd(np.polyadd(c2 * np.polymul([tz, 1], [t3, 1]), C1 * np.array([t3, 1])),
                            C3 * np.array([tz, 1]))
    return np.sort(np.abs(np.roots(polynomial))) / (2 * np.pi)


def ac_data(c2=C2):
    f = np.logspace(3, 9, 241)
    z_in, z_tune = filter_response(f, c2)
    return {"frequency": f, "z_real": z_in.real, "z_imag": z_in.imag, "t_real": z_tune.real, "t_imag": z_tune.imag}


def test_lpf_fit_returns_the_parts_of_a_known_filter():
    result = lpf.ac_figures(ac_data())
    assert result["r1_kohm"] == pytest.approx(14.0, rel=1e-6)
    assert result["c1_pf"] == pytest.approx(61.9, rel=1e-6)
    assert result["c2_pf"] == pytest.approx(2.07, rel=1e-6)
    assert result["zero_khz"] == pytest.approx(1e-3 / (2 * np.pi * R1 * C1), rel=1e-6)
    assert result["tune_pole_mhz"] == pytest.approx(1e-6 / (2 * np.pi * R3 * C3), rel=1e-6)
    low, high = filter_poles()
    assert result["pole2_mhz"] == pytest.approx(low / 1e6, rel=1e-6)
    assert result["pole3_mhz"] == pytest.approx(high / 1e6, rel=1e-6)
    assert result["pole2_mhz"] < result["pole3_mhz"]


def test_lpf_fit_follows_c2():
    result = lpf.ac_figures(ac_data(c2=2 * C2))
    assert result["c2_pf"] == pytest.approx(4.14, rel=1e-6)
    assert result["pole2_mhz"] == pytest.approx(filter_poles(2 * C2)[0] / 1e6, rel=1e-6)


def test_lpf_fit_refuses_complex_poles_and_an_empty_band():
    f = np.logspace(3, 8, 201)
    s = 2j * np.pi * f
    z_tune = 1e6 * (1 + s * 1e-6) / (s * (1 + 1e-9 * s + 1e-16 * s**2))
    with pytest.raises(MeasureError):
        lpf.filter_fit(f, z_tune * (1 + s * 1e-8), z_tune)
    data = ac_data()
    data["frequency"] = data["frequency"] + 1e9
    with pytest.raises(MeasureError):
        lpf.ac_figures(data)


def preset_run(tau_vctrl, tau_zero, stop=40e-6):
    t = np.arange(0, stop + 1e-9, 2e-9)
    after = np.maximum(t - 10e-6, 0)
    return {
        "time": t,
        "hold_wave": np.where(t >= 10e-6, VDD, 0.0),
        "vctrl_wave": 0.85 * (1 - np.exp(-after / tau_vctrl)),
        "zero_wave": 0.85 * (1 - np.exp(-after / tau_zero)),
        "preset_wave": np.full_like(t, 0.85),
    }


def test_lpf_preset_time_of_the_slower_node_in_either_order():
    # within 1 % after tau ln 100, less the last step of 2 ns
    for taus in ((0.5e-6, 0.8e-6), (0.8e-6, 0.5e-6)):
        data = preset_run(*taus)
        nodes = (data["vctrl_wave"], data["zero_wave"])
        result = lpf.preset_time(data["time"], data["hold_wave"], nodes, data["preset_wave"])
        assert result == pytest.approx(0.8e-6 * np.log(100) + 1e-9, abs=3e-9)


def test_lpf_preset_fails_when_unsettled_or_without_hold():
    data = preset_run(0.5e-6, 20e-6)
    nodes = (data["vctrl_wave"], data["zero_wave"])
    with pytest.raises(MeasureError):
        lpf.preset_time(data["time"], data["hold_wave"], nodes, data["preset_wave"])
    with pytest.raises(MeasureError):
        lpf.preset_time(data["time"], np.zeros_like(data["time"]), nodes, data["preset_wave"])


def test_lpf_leak_is_the_larger_magnitude_at_either_end():
    assert lpf.leak_pa({"leak_low": [-3e-12], "leak_high": [1e-12]}) == pytest.approx(3.0)
    assert lpf.leak_pa({"leak_low": [1e-12], "leak_high": [-3e-12]}) == pytest.approx(3.0)


def test_lpf_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "lpf_ac.txt", ac_data())
    write_wrdata(tmp_path / "lpf_tran.txt", {name: values[::20] for name, values in preset_run(0.5e-6, 0.8e-6).items()})
    with pytest.raises(MeasureError, match="lpf_op"):
        lpf.main()
    write_wrdata(tmp_path / "lpf_op.txt", {"leak_low": [2e-12], "leak_high": [-5e-12]})
    lpf.main()
    printed = figures_of(capsys.readouterr().out)
    assert printed["hold_leak_pa"] == pytest.approx(5.0)
    assert printed["r1_kohm"] == pytest.approx(14.0, rel=1e-5)


# bias
def bias_run(taus=(0.3e-6, 0.5e-6, 0.2e-6), slow_taus=(2e-6, 1e-6, 1e-6), stop=1.1e-3, dead_slow=False,
             rsense=bias.RSENSE_TYPICAL):
    t = np.unique(np.concatenate([np.linspace(0, 60e-6, 12001), np.linspace(60e-6, 0.99e-3, 200),
                                  np.linspace(0.99e-3, 1.1e-3, 11001)]))
    t = t[t <= stop]
    supply = pwl(t, [(0, 0), (1e-6, VDD), (20e-6, VDD), (25e-6, 1.71), (35e-6, 1.71), (45e-6, 1.89),
                     (55e-6, 1.89), (60e-6, VDD), (1.2e-3, VDD)])
    # currents move 10 % for 0.09 V of supply
    share = 1 + (supply - VDD) / 0.9
    data = {"time": t, "vdd_fast": supply, "ibias": np.full_like(t, -50e-6), "rsense": np.full_like(t, rsense)}
    for name, final, tau, slow_tau in zip(bias.SIGNALS, (10e-6, 20e-6, 0.85), taus, slow_taus):
        data[name] = final * share * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
        slow = final * (1 - np.exp(-np.maximum(t - 1e-3, 0) / slow_tau))
        data[f"{name}_slow"] = np.full_like(t, 1e-13) if dead_slow and name == "icp" else slow
    return data


def test_bias_known_values_and_supply_ends():
    result = bias.figures(bias_run())
    assert result["ibias_cp_ua"] == pytest.approx(10.0, rel=1e-6)
    assert result["ibias_vco_ua"] == pytest.approx(20.0, rel=1e-6)
    assert result["vpreset_v"] == pytest.approx(0.85, rel=1e-6)
    assert result["ibias_cp_ua_at_low"] == pytest.approx(9.0, rel=1e-6)
    assert result["ibias_cp_ua_at_high"] == pytest.approx(11.0, rel=1e-6)
    assert result["bias_power_mw"] == pytest.approx(0.09, rel=1e-6)
    assert result["vpreset_v_at_low"] == pytest.approx(0.85 * 0.9, rel=1e-6)
    assert result["vpreset_v_at_high"] == pytest.approx(0.85 * 1.1, rel=1e-6)
    assert result["ibias_cp_referred_ua"] == pytest.approx(10.0, rel=1e-6)


def test_bias_referred_current_follows_the_resistor():
    # a resistor 20 % high at the corner: 10 uA reads as 12 uA at the typical resistor
    high = bias.figures(bias_run(rsense=1.2 * bias.RSENSE_TYPICAL))
    assert high["ibias_cp_ua"] == pytest.approx(10.0, rel=1e-6)
    assert high["ibias_cp_referred_ua"] == pytest.approx(12.0, rel=1e-6)
    assert high["rsense_kohm"] == pytest.approx(1.2 * bias.RSENSE_TYPICAL / 1e3, rel=1e-6)
    low = bias.figures(bias_run(rsense=0.5 * bias.RSENSE_TYPICAL))
    assert low["ibias_cp_referred_ua"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("rsense", [0.0, -8727.9, float("nan")])
def test_bias_fails_on_a_garbled_sense_resistor(rsense):
    with pytest.raises(MeasureError, match="sense resistor"):
        bias.figures(bias_run(rsense=rsense))


def settled_after(tau, span):
    """Time after which 1 - exp(-t / tau) stays within 2 % of its value at span."""
    rest = np.exp(-span / tau)
    return -tau * np.log(0.02 * (1 - rest) + rest)


def test_bias_startup_is_the_slowest_signal_of_either_ramp():
    # less up to one sample, 5 ns on the fast ramp and 10 ns on the slow one
    slow_last = bias.figures(bias_run(slow_taus=(2e-6, 1e-6, 1e-6)))["startup_us"]
    assert slow_last == pytest.approx(1e6 * settled_after(2e-6, 100e-6), abs=0.011)
    fast_last = bias.figures(bias_run(taus=(0.3e-6, 3e-6, 0.2e-6), slow_taus=(1e-6, 1e-6, 2e-6)))["startup_us"]
    assert fast_last == pytest.approx(1e6 * settled_after(3e-6, 19e-6), abs=0.006)


def test_bias_fails_on_a_dead_slow_copy_or_a_short_run():
    with pytest.raises(MeasureError, match="icp_slow"):
        bias.figures(bias_run(dead_slow=True))
    with pytest.raises(MeasureError):
        bias.figures(bias_run(stop=50e-6))


def test_bias_main_names_a_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = {name: values[::50] for name, values in bias_run().items() if name != "preset_slow"}
    write_wrdata(tmp_path / "bias_tran.txt", data)
    with pytest.raises(MeasureError, match="preset_slow"):
        bias.main()
    data = {name: values[::50] for name, values in bias_run().items() if name != "rsense"}
    write_wrdata(tmp_path / "bias_tran.txt", data)
    with pytest.raises(MeasureError, match="rsense"):
        bias.main()


# pump
PERIOD = 20e-9
RELEASE = 837e-9


def pump_run(untrimmed, trimmed, trim_jump=1311e-9, sign=1.0):
    """Up and dn holds at 0.4 and 1.3 V held, then released, then both levels again.

    untrimmed and trimmed hold (up, dn) settled currents for the two levels, in A, each 20 %
    higher over the first 30 ns of its hold. Holds last six cycles from 2 ns after a clock
    edge, and clock edges are at 5 ns + k 20 ns.
    """
    ups = [167e-9, 507e-9, 2047e-9, 2387e-9]
    hold = 6 * PERIOD
    currents = list(untrimmed) + list(trimmed)
    up_wave, dn_wave, charge = [], [], []
    for start, (i_up, i_dn) in zip(ups, currents):
        up_wave += [(start, VDD), (start + hold, 0.0)]
        dn_wave += [(start + hold, VDD), (start + 2 * hold, 0.0)]
        charge += [(start, 1.2 * sign * i_up), (start + 30e-9, sign * i_up),
                   (start + hold, -1.2 * sign * i_dn), (start + hold + 30e-9, -sign * i_dn), (start + 2 * hold, 0.0)]
    control = [(450e-9, 1.3), (1000e-9, 0.4), (2300e-9, 1.3)]
    held = [(RELEASE, 0.0)]
    # trim at 0.85 V, then 0.9 V with a 1 mV dither that flips in the middle of each cycle
    trim = [(trim_jump, 0.9)]
    flip = 0.0005
    for middle in np.arange(trim_jump + PERIOD, 2800e-9, PERIOD):
        trim.append((middle, 0.9 + flip))
        flip = -flip
    # 1 mA over the eight lock-like cycles before the first trimmed hold, 0.5 mA elsewhere
    supply = [(1880e-9, -1e-3), (2046e-9, -0.5e-3)]
    corners = {
        "i_vctrl": steps(charge, 0.0, 1e-9),
        "i_supply": steps(supply, -0.5e-3),
        "trim": steps(trim, 0.85),
        "control": steps(control, 0.4, 2e-9),
        "up_wave": steps(up_wave, 0.0),
        "dn_wave": steps(dn_wave, 0.0),
        "held": steps(held, VDD),
    }
    clock = [(0.0, 0.0)]
    for edge in np.arange(4.95e-9, 2800e-9, PERIOD):
        clock += [(edge, 0.0), (edge + 50e-12, VDD), (edge + 10e-9, VDD), (edge + 10.05e-9, 0.0)]
    t = grid(clock, *corners.values(), stop=2800e-9)
    data = {"time": t, "clock": pwl(t, clock), "supply": np.full_like(t, VDD)}
    data.update({name: pwl(t, points) for name, points in corners.items()})
    return data


UNTRIMMED = ((100e-6, 97e-6), (98e-6, 100e-6))
TRIMMED = ((100e-6, 99.8e-6), (99.5e-6, 100e-6))


def pump_figures(data):
    return dict(entry for entry in pump.report(data) if isinstance(entry, tuple))


def test_pump_known_mismatch_current_settling_and_power():
    result = pump_figures(pump_run(UNTRIMMED, TRIMMED))
    assert result["mismatch_raw_pct"] == pytest.approx(100 * 3 / 98.5)
    assert result["mismatch_pct"] == pytest.approx(100 * 0.5 / 99.75)
    assert result["icp_ua"] == pytest.approx((99.9 + 99.75) / 2)
    # first sample after the jump is the edge at 1325 ns, the release crosses half the supply at 837.05 ns
    assert result["trim_settle_us"] == pytest.approx((1325e-9 - 837.05e-9) * 1e6, abs=1e-4)
    assert result["cp_power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_pump_mismatch_takes_the_worst_level_in_either_order():
    result = pump_figures(pump_run(UNTRIMMED[::-1], TRIMMED[::-1]))
    assert result["mismatch_raw_pct"] == pytest.approx(100 * 3 / 98.5)
    assert result["mismatch_pct"] == pytest.approx(100 * 0.5 / 99.75)


def test_pump_table_lists_every_point():
    entries = pump.report(pump_run(UNTRIMMED, TRIMMED))
    rows = [entry for entry in entries if isinstance(entry, str) and entry[:1].isdigit()]
    assert len(rows) == 4
    assert rows[0].split() == ["0.400", "held", "100.000", "97.000", f"{100 * 3 / 98.5:.3f}"]
    assert rows[3].split()[1] == "0.9000"


def test_pump_settle_time_takes_a_sawtooth_dither_as_settled():
    # four rises of 0.85 mV and one fall of 3.4 mV each five cycles, after a travel of 40 mV
    times = np.arange(60) * PERIOD
    travel = np.linspace(0.85, 0.89, 20)
    sawtooth = 0.9 + 0.85e-3 * (np.arange(40) % 5)
    settled, final, step = pump.settle_time(times, np.concatenate([travel, sawtooth]))
    assert settled == pytest.approx(times[20])
    assert final == pytest.approx(0.9 + 1.7e-3)
    assert step == pytest.approx(0.85e-3)


def test_pump_settle_time_rejects_a_trim_still_travelling_in_the_tail():
    times = np.arange(60) * PERIOD
    ramp = 0.86 + 0.5e-3 * np.arange(60) + 0.25e-3 * (np.arange(60) % 2)
    settled, _, _ = pump.settle_time(times, ramp)
    assert settled is None


def test_pump_flags_a_trim_that_has_not_settled():
    entries = pump.report(pump_run(UNTRIMMED, TRIMMED, trim_jump=1900e-9))
    figures = dict(entry for entry in entries if isinstance(entry, tuple))
    assert figures["trim_settled"] == 0
    assert "trim_settle_us" not in figures
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.5 / 99.75)
    assert any("trim not settled" in entry for entry in entries if isinstance(entry, str))
    assert pump_figures(pump_run(UNTRIMMED, TRIMMED))["trim_settled"] == 1


def test_pump_trim_table_has_the_trimmed_levels_in_order():
    rows = pump.trim_table(pump_run(UNTRIMMED[::-1], TRIMMED[::-1]))
    assert [round(vctrl, 3) for vctrl, _ in rows] == [0.4, 1.3]


def test_pump_fails_on_a_reversed_current():
    with pytest.raises(MeasureError, match="source into vctrl"):
        pump.report(pump_run(UNTRIMMED, TRIMMED, sign=-1.0))


def test_pump_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "pump_tran.txt").write_text(" time i_vctrl\n 0 1e-6\n 1e-9 nan?\n")
    with pytest.raises(MeasureError):
        pump.main()
