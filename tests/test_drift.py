from pathlib import Path

import numpy as np
import pytest

from benches import drift
from benches.measure import MeasureError
from benches.tables import G_MAX

# a ring whose bands sit 6 % apart, band 8 at 900 MHz
BANDS = 900e6 * 1.06 ** (np.arange(16) - 8)
COLD, HOT = drift.Condition(-40.0, 1.8), drift.Condition(100.0, 1.8)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")


def sine_run(path, frequency, vdd=1.8, stop=12e-9):
    t = np.linspace(0, stop, 24001)
    write_wrdata(path, {"time": t, "v(vco_out)": vdd / 2 * (1 + np.sin(2 * np.pi * frequency * t))})


# band search
def test_search_keeps_the_band_nearest_the_word():
    assert drift.search_band(BANDS, 900e6) == 8
    assert drift.search_band(BANDS, 900e6 * 1.02) == 8
    assert drift.search_band(BANDS, 900e6 * 1.04) == 9
    assert drift.search_band(BANDS, 900e6 / 1.04) == 7


def test_search_takes_the_slower_band_on_a_tie_and_stays_in_range():
    # both bands 1.5 counts from 256 when floored: the slower one is kept
    word = 900e6 * 1.03
    counts = [drift.search_count(BANDS[band], word, 256) for band in (8, 9)]
    if abs(counts[0] - 256) == abs(counts[1] - 256):
        assert drift.search_band(BANDS, word) == 8
    assert drift.search_band(BANDS, 10e9) == 15
    assert drift.search_band(BANDS, 1e6) == 0


def test_search_counts_whole_periods_of_the_right_clock():
    assert drift.search_count(1.0e9, 1.0e9, 256) == 256
    assert drift.search_count(0.999e9, 1.0e9, 256) == 255
    assert drift.search_count(2.0e9, 1.0e9, 64) == 128


def test_words_include_both_sides_of_every_band_change():
    words = drift.words(BANDS)
    assert words[0] == pytest.approx(0.8e9) and words[-1] == pytest.approx(1.0e9)
    bands = [drift.search_band(BANDS, word) for word in words]
    changes = [index for index in range(1, len(words)) if bands[index] != bands[index - 1]]
    assert changes
    for index in changes:
        assert words[index] - words[index - 1] < 1.0


# lock voltage
def test_lock_voltage_on_a_known_line():
    curve = [(0.4, 800e6), (0.85, 850e6), (1.3, 900e6)]
    assert drift.lock_voltage(curve, 825e6) == pytest.approx(0.625)
    assert drift.lock_voltage(curve, 880e6) == pytest.approx(1.12)


def test_lock_voltage_outside_the_curve_is_extrapolated_with_its_sign():
    curve = [(1.3, 900e6), (0.4, 800e6), (0.85, 850e6)]
    assert drift.lock_voltage(curve, 780e6) == pytest.approx(0.22)
    assert drift.voltage_margin(drift.lock_voltage(curve, 780e6)) == pytest.approx(-0.18)
    assert drift.voltage_margin(drift.lock_voltage(curve, 950e6)) == pytest.approx(1.3 - 1.75)


def test_lock_voltage_refuses_a_falling_curve():
    with pytest.raises(drift.DriftError):
        drift.lock_voltage([(0.4, 900e6), (1.3, 800e6)], 850e6)


def test_voltage_margin_is_the_nearer_end():
    assert drift.voltage_margin(0.5) == pytest.approx(0.1)
    assert drift.voltage_margin(1.2) == pytest.approx(0.1)
    assert drift.voltage_margin(0.85) == pytest.approx(0.45)


# coarse rule and G
STEPS = {0: 8e-12, 1: 10e-12, 2: 12.5e-12, 3: 16e-12}


def test_coarse_rule_keeps_a_setting_inside_the_window():
    table = np.full((16, 5), 1)
    # 900 MHz at 10 ps: G = 111
    assert drift.choose_coarse(table, 8, 900e6, STEPS) == 1


def test_coarse_rule_moves_towards_the_side_that_frees_g():
    high = np.full((16, 5), 0)
    # 0.8 GHz: G = 156 at 8 ps (clamped) and 125 at 10 ps, so the range grows twice, to G = 100
    assert drift.choose_coarse(high, 8, 800e6, STEPS) == 2
    low = np.full((16, 5), 3)
    # 1.0 GHz at 16 ps: G = 62.5, so the range shrinks once, to G = 80
    assert drift.choose_coarse(low, 8, 1.0e9, STEPS) == 2


def test_coarse_rule_stops_after_three_moves():
    table = np.full((16, 5), 0)
    steps = {0: 1e-12, 1: 1.1e-12, 2: 1.2e-12, 3: 1.3e-12}
    assert drift.choose_coarse(table, 8, 900e6, steps) == 3
    steps = {0: 1e-12, 1: 1.01e-12, 2: 1.02e-12, 3: 1.03e-12}
    assert drift.choose_coarse(np.full((16, 5), 0), 8, 900e6, steps) == 3


def test_gain_margin_from_either_clamp():
    assert drift.gain_margin(70.0) == pytest.approx(6.0)
    assert drift.gain_margin(120.0) == pytest.approx(G_MAX - 120.0)
    assert drift.gain_margin(130.0) < 0


def test_near_integer_words_calibrate_an_eighth_away():
    near = (18 + 2**-20) * 50e6
    assert drift.calibration_word(near) == pytest.approx(near + 50e6 / 8)
    top = (20 - 2**-20) * 50e6
    assert drift.calibration_word(top) == pytest.approx(top - 50e6 / 8)
    assert drift.calibration_word(912.5e6) == pytest.approx(912.5e6)
    assert drift.integer_index(912.5e6) == 2
    assert not drift.has_fraction(900e6) and drift.has_fraction(912.5e6)


# worst case
def case(word, margin_v, gain):
    return drift.Case(word_hz=word, choose=COLD, hold=HOT, band=8, vtune=0.4 + margin_v, coarse=1,
                      gain_choose=gain, gain_hold=gain)


def test_worst_case_is_found_in_either_order():
    cases = [case(850e6, 0.20, 100.0), case(900e6, -0.05, 70.0), case(950e6, 0.10, 110.0)]
    for order in (cases, cases[::-1]):
        assert drift.worst(order, lambda c: c.voltage_margin).word_hz == 900e6
        assert drift.worst(order, lambda c: c.gain_margin).word_hz == 900e6
    cases[2] = case(950e6, 0.10, 126.0)
    for order in (cases, cases[::-1]):
        assert drift.worst(order, lambda c: c.gain_margin).word_hz == 950e6


def test_worst_case_refuses_an_empty_list():
    with pytest.raises(drift.DriftError):
        drift.worst([], lambda c: c.voltage_margin)


def test_evaluate_holds_at_the_other_temperature_only():
    holds = [drift.Condition(temp, vdd) for temp in (-40.0, 100.0) for vdd in (1.71, 1.89)]
    steps = {condition: STEPS for condition in holds + [COLD, HOT]}

    def run(cold_speed, hot_speed):
        search = {COLD: BANDS * cold_speed, HOT: BANDS * hot_speed}
        curves = {hold: {band: [(0.4, f * 0.9), (0.85, f), (1.3, f * 1.1)]
                         for band, f in enumerate(BANDS * (hot_speed if hold.temp > 0 else cold_speed))}
                  for hold in holds}
        return drift.evaluate([COLD, HOT], holds, search, curves, steps, np.full((16, 5), 1))

    cases = run(1.0, 1.0)
    assert cases and all(c.hold.temp != c.choose.temp for c in cases)
    assert {c.hold.vdd for c in cases} == {1.71, 1.89}
    # a ring that does not drift locks every word between two band centres inside the range
    assert min(c.voltage_margin for c in cases) > 0.2
    # one that is 18 % faster hot leaves the words chosen cold far outside it
    drifted = run(0.9, 1.1)
    worst = drift.worst(drifted, lambda c: c.voltage_margin)
    assert worst.voltage_margin < -0.4
    assert worst.vtune < 0.4 if worst.choose == COLD else worst.vtune > 1.3


# decks and runs
HEADER = ".param mismatch_factor=1\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_header_takes_the_new_temperature_and_supply():
    text = drift.condition_header(HEADER, drift.Condition(-40.0, 1.71))
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert ".temp 27" not in text and "vdd=1.8\n" not in text and ".include models.spice" in text


def test_header_without_exactly_one_temperature_fails():
    with pytest.raises(drift.DriftError):
        drift.condition_header(HEADER.replace(".temp 27\n", ""), COLD)
    with pytest.raises(drift.DriftError):
        drift.condition_header(HEADER + ".param vdd=1.9\n", COLD)


def test_ring_deck_sets_every_point():
    deck = drift.ring_deck(COLD, Path("h.spice"), Path("n.spice"), [(5, 0.4), (12, 1.3)], {5: 1e-9, 12: 0.8e-9})
    assert "alter vselect0 dc = 1" in deck and "alter vselect2 dc = 1" in deck and "alter vselect3 dc = 1" in deck
    assert deck.count("tran ") == 2 and "wrdata ring_12_1.3.txt v(vco_out)" in deck
    assert deck.index(".include h.spice") < deck.index(".include n.spice") < deck.index(".control")


def test_ring_frequencies_from_known_waves(tmp_path):
    sine_run(tmp_path / drift.ring_file(3, 0.85), 700e6)
    sine_run(tmp_path / drift.ring_file(4, 0.85), 1.4e9)
    result = drift.ring_frequencies(tmp_path, [(3, 0.85), (4, 0.85)], 1.8)
    assert result[3, 0.85] == pytest.approx(700e6, rel=1e-4)
    assert result[4, 0.85] == pytest.approx(1.4e9, rel=1e-4)


def test_a_missing_or_garbled_ring_run_fails(tmp_path):
    sine_run(tmp_path / drift.ring_file(3, 0.85), 700e6)
    with pytest.raises(MeasureError):
        drift.ring_frequencies(tmp_path, [(3, 0.85), (4, 0.85)], 1.8)
    (tmp_path / drift.ring_file(4, 0.85)).write_text(" time v(vco_out)\n 0 0.1\n 1e-9 garbled\n")
    with pytest.raises(MeasureError):
        drift.ring_frequencies(tmp_path, [(4, 0.85)], 1.8)
    write_wrdata(tmp_path / drift.ring_file(5, 0.85), {"time": np.linspace(0, 1e-9, 11), "v(vco_out)": np.zeros(11)})
    with pytest.raises(MeasureError):
        drift.ring_frequencies(tmp_path, [(5, 0.85)], 1.8)


def test_dtc_spans_from_the_search_lines():
    log = ("coarse setting 1 spans 1.36538E-09 s from 1.8249E-09 s\n"
           "coarse setting 2 spans 1.75337E-09 s from 2.27397E-09 s\n")
    assert drift.coarse_spans(log, [1, 2]) == {1: pytest.approx(1.36538e-9), 2: pytest.approx(1.75337e-9)}
    with pytest.raises(drift.DriftError):
        drift.coarse_spans(log, [0, 1])
    with pytest.raises(drift.DriftError):
        drift.coarse_spans("coarse setting 1 spans -1.2E-09 s from 1E-09 s\n", [1])
    with pytest.raises(drift.DriftError):
        drift.coarse_spans("coarse setting 1 spans s from s\n", [1])


def test_dtc_deck_measures_each_setting_on_its_own_edges():
    deck = drift.dtc_deck(COLD, Path("h.spice"), Path("n.spice"), [1, 3])
    assert "alter @vsearch_coarse0[pulse] = [ 1.8 1.8 55n" in deck
    assert "alter @vsearch_coarse1[pulse] = [ 0 1.8 55n" in deck
    assert "rise=4 targ v(ref_dtc)" in deck and "coarse setting 3 spans" in deck
    assert "set coarse_only" in drift.dtc_deck(COLD, Path("h.spice"), Path("n.spice"), [0, 1, 2, 3])


def test_main_fails_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(drift.DriftError):
        drift.main([])
