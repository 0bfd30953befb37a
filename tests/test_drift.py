from pathlib import Path

import numpy as np
import pytest

from benches import drift, tables
from benches.measure import MeasureError
from tests.wrdata import write_wrdata

G_MAX = 127 + 255 / 256

# a ring whose bands sit 6 % apart, band 8 at 900 MHz
BANDS = 900e6 * 1.06 ** (np.arange(16) - 8)
COLD, HOT = drift.Condition(-40.0, 1.8), drift.Condition(100.0, 1.8)


def sine_run(path, frequency, vdd=1.8, stop=12e-9):
    t = np.linspace(0, stop, 24001)
    write_wrdata(path, {"time": t, "v(vco_out)": vdd / 2 * (1 + np.sin(2 * np.pi * frequency * t))})


# band search
def test_search_keeps_the_band_nearest_the_word():
    assert drift.search_bands(BANDS, 900e6) == (8,)
    assert drift.search_bands(BANDS, 900e6 * 1.02) == (8,)
    assert drift.search_bands(BANDS, 900e6 * 1.04) == (9,)
    assert drift.search_bands(BANDS, 900e6 / 1.04) == (7,)


def test_search_takes_either_band_where_the_counts_can_fall_both_ways():
    # midway between bands 8 and 9 the 256-cycle counts are about 248.6 and 263.5: either
    # band can end nearer 256, depending on the divider's phase
    middle = 900e6 * 1.03
    assert drift.search_bands(BANDS, middle) == (8, 9)
    assert drift.search_bands(BANDS, middle * 1.01) == (9,)
    assert drift.search_bands(BANDS, middle / 1.01) == (8,)


def test_search_takes_the_slower_band_on_a_tie():
    # counts of exactly 250 and 262 lie 6 from 256 each way, with no phase to move them
    bands = BANDS.copy()
    bands[9] = bands[8] * 262 / 250
    assert drift.search_bands(bands, bands[8] * 256 / 250) == (8,)
    bands[9] = bands[8] * 261.5 / 250
    assert drift.search_bands(bands, bands[8] * 256 / 250) == (8, 9)


def test_search_stays_inside_the_bands():
    assert drift.search_bands(BANDS, 10e9) == (15,)
    assert drift.search_bands(BANDS, 1e6) == (0,)


def test_search_branches_on_a_binary_step_too():
    # band 8 counts 64.5 in 64 cycles, so its bit is kept or dropped, and either path's
    # comparison (8 against 9, or 7 against 8) keeps band 8
    word = BANDS[8] * 64 / 64.5
    assert drift.search_bands(BANDS, word) == (8,)
    assert drift.search_counts(BANDS[8], word, 64) == (64, 65)
    # with band 7 just under the word, the path that drops band 8 keeps band 7 instead
    bands = BANDS.copy()
    bands[7] = word * 0.999
    assert drift.search_bands(bands, word) == (7, 8)


def test_search_counts_whole_periods_and_one_more():
    assert drift.search_counts(1.0e9, 1.0e9, 256) == (256,)
    assert drift.search_counts(0.999e9, 1.0e9, 256) == (255, 256)
    assert drift.search_counts(2.0e9, 1.0e9, 64) == (128,)
    assert drift.search_counts(1.01e9, 1.0e9, 64) == (64, 65)


def test_words_include_both_sides_of_every_band_change():
    words = drift.words(BANDS)
    assert words[0] == 16 << 20 and words[-1] == 20 << 20
    assert drift.word_hz(words[0]) == pytest.approx(0.8e9) and drift.word_hz(words[-1]) == pytest.approx(1.0e9)
    bands = [drift.search_bands(BANDS, drift.word_hz(word)) for word in words]
    changes = [index for index in range(1, len(words)) if bands[index] != bands[index - 1]]
    assert changes
    for index in changes:
        assert words[index] - words[index - 1] == 1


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


def word(ratio):
    return round(ratio * 2**20)


def test_coarse_rule_keeps_a_setting_inside_the_window():
    table = np.full((16, 5), 1)
    # 912.5 MHz at 10 ps: G = 109.6
    assert drift.choose_coarse(table, 8, word(18.25), STEPS) == 1


def test_coarse_rule_moves_towards_the_side_that_frees_g():
    high = np.full((16, 5), 0)
    # 812.5 MHz: G = 153.8 at 8 ps (clamped) and 123.1 at 10 ps, so the range grows twice, to G = 98.5
    assert drift.choose_coarse(high, 8, word(16.25), STEPS) == 2
    low = np.full((16, 5), 3)
    # 987.5 MHz at 16 ps: G = 63.3, so the range shrinks once, to G = 81.0
    assert drift.choose_coarse(low, 8, word(19.75), STEPS) == 2


def test_coarse_rule_stops_after_three_moves():
    steps = {0: 1e-12, 1: 1.1e-12, 2: 1.2e-12, 3: 1.3e-12}
    assert drift.choose_coarse(np.full((16, 5), 0), 8, word(18.25), steps) == 3
    steps = {0: 20e-12, 1: 20.2e-12, 2: 20.4e-12, 3: 20.6e-12}
    assert drift.choose_coarse(np.full((16, 5), 3), 8, word(16.25), steps) == 0


def test_coarse_rule_reads_the_table_at_the_band_and_n():
    table = np.zeros((16, 5), dtype=int)
    table[8] = [3, 2, 1, 0, 3]
    table[9] = [0, 0, 0, 3, 0]
    steps = {setting: 1 / (912.5e6 * 100) for setting in range(4)}
    assert drift.choose_coarse(table, 8, word(18.25), steps) == 1
    assert drift.choose_coarse(table, 8, word(17.25), steps) == 2
    assert drift.choose_coarse(table, 9, word(19.25), steps) == 3
    assert drift.choose_coarse(table, 8, word(20.0), steps) == 3


def test_integer_words_keep_the_tables_setting():
    # G is never updated at F = 0, so nothing moves the setting, however far G lies outside
    table = np.full((16, 5), 0)
    assert drift.choose_coarse(table, 8, word(16.0), STEPS) == 0
    assert drift.choose_coarse(table, 8, word(16.0) + 1, STEPS) == 2


def test_near_integer_words_calibrate_an_eighth_away():
    assert drift.calibrated_word(word(18) + 1) == word(18.125) + 1
    assert drift.calibrated_word(word(20) - 1) == word(19.875) - 1
    assert drift.calibrated_word(word(17) - 5) == word(17.125) - 5
    assert drift.calibrated_word(word(18.25)) == word(18.25)
    assert drift.calibrated_word(word(18)) == word(18)
    assert not drift.has_fraction(word(18)) and drift.has_fraction(word(18.25))


def test_coarse_rule_reads_the_calibration_words_column_and_g():
    # 17 - 5 LSB calibrates at 17.125 - 5 LSB, in the column of N = 17, not 16
    table = np.zeros((16, 5), dtype=int)
    table[8] = [0, 2, 0, 0, 0]
    steps = {setting: 1 / (850e6 * 100) for setting in range(4)}
    assert drift.choose_coarse(table, 8, word(17) - 5, steps) == 2
    # 19.99 calibrates at 19.865, where G is 0.63 % higher: 119.5 at the word, 120.25 there
    step = 1 / (19.99 * 50e6 * 119.5)
    steps = {0: step / 1.3, 1: step, 2: step * 1.3, 3: step * 1.69}
    assert drift.choose_coarse(np.full((16, 5), 1), 8, word(19.99), steps) == 2
    step = 1 / (19.75 * 50e6 * 119.5)
    steps = {0: step / 1.3, 1: step, 2: step * 1.3, 3: step * 1.69}
    assert drift.choose_coarse(np.full((16, 5), 1), 8, word(19.75), steps) == 1


def test_gain_from_the_words_period():
    assert drift.gain(word(18.25), 10e-12) == pytest.approx(1 / 912.5e6 / 10e-12)
    assert drift.gain(word(16.0), 12.5e-12) == pytest.approx(100.0)


def test_gain_margin_from_either_clamp():
    assert drift.gain_margin(70.0) == pytest.approx(6.0)
    assert drift.gain_margin(120.0) == pytest.approx(G_MAX - 120.0)
    assert drift.gain_margin(130.0) < 0
    assert drift.gain_margin(60.0) == pytest.approx(-4.0)


# worst case
def case(ratio, margin_v, gain):
    return drift.Case(word=word(ratio), choose=COLD, hold=HOT, band=8, vtune=0.4 + margin_v, coarse=1,
                      gain_choose=gain, gain_hold=gain)


def test_worst_case_is_found_in_either_order():
    cases = [case(17.25, 0.20, 100.0), case(18.25, -0.05, 70.0), case(19.25, 0.10, 110.0)]
    for order in (cases, cases[::-1]):
        assert drift.worst(order, lambda c: c.voltage_margin).word_hz == pytest.approx(912.5e6)
        assert drift.worst(order, lambda c: c.gain_margin).word_hz == pytest.approx(912.5e6)
    cases[2] = case(19.25, 0.10, 126.0)
    # 1.37 V lies 70 mV above the range, further out than 0.35 V below it
    cases[0] = case(17.25, 0.97, 100.0)
    for order in (cases, cases[::-1]):
        assert drift.worst(order, lambda c: c.gain_margin).word_hz == pytest.approx(962.5e6)
        assert drift.worst(order, lambda c: c.voltage_margin).word_hz == pytest.approx(862.5e6)


def test_worst_case_refuses_an_empty_list():
    with pytest.raises(drift.DriftError):
        drift.worst([], lambda c: c.voltage_margin)


def test_evaluate_holds_each_choice_at_every_end():
    holds = [drift.Condition(temp, vdd) for temp in (-40.0, 100.0) for vdd in (1.71, 1.89)]
    steps = {condition: STEPS for condition in holds + [COLD, HOT]}

    def run(cold_speed, hot_speed):
        search = {COLD: BANDS * cold_speed, HOT: BANDS * hot_speed}
        curves = {hold: {band: [(0.4, f * 0.9), (0.85, f), (1.3, f * 1.1)]
                         for band, f in enumerate(BANDS * (hot_speed if hold.temp > 0 else cold_speed))}
                  for hold in holds}
        return drift.evaluate([COLD, HOT], holds, search, curves, steps, np.full((16, 5), 1))

    cases = run(1.0, 1.0)
    assert cases and len(cases) % 4 == 0
    for choose in (COLD, HOT):
        mine = [c for c in cases if c.choose == choose]
        assert {c.hold for c in mine} == set(holds)
        assert len(mine) == 4 * len({(c.word, c.band) for c in mine})
        assert len({(c.word, c.band) for c in mine}) > len({c.word for c in mine})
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


def test_hold_deck_sets_every_point_on_the_fixture():
    deck = drift.hold_deck(COLD, Path("h.spice"), Path("n.spice"), [(5, 0.55, 1e9), (12, 1.15, 1.25e9)])
    assert "alter vselect0 dc = 1" in deck and "alter vselect2 dc = 1" in deck and "alter vselect3 dc = 1" in deck
    assert "alter vtune_source dc = 1.15" in deck
    assert deck.count("\ntran ") == 2 and "wrdata ring_12_1.15.txt v(vco_out)" in deck
    assert f".include {drift.RING_FIXTURE}" in deck
    assert deck.index(".include h.spice") < deck.index(".include n.spice") < deck.index(".control")
    # 50 steps a period at 1.06 times the estimate, four and a half periods at 0.94 times it
    assert "tran 1.8868e-11 8.2872e-09" in deck


def test_search_deck_runs_every_band_at_vpreset():
    deck = drift.search_deck(COLD, Path("h.spice"), Path("n.spice"))
    assert deck.index("let preset = v(vpreset)") < deck.index("alter vtune_source dc = $preset") < deck.index("tran ")
    assert deck.count("\ntran ") == 16 and "wrdata search_15.txt v(vco_out)" in deck
    assert "meas tran edge_first when v(vco_out)=0.9 rise=1 from=3.5e-09" in deck


def test_hold_points_are_sized_from_the_search():
    assert drift.point_estimate(900e6, 0.85, 0.85) == pytest.approx(900e6)
    assert drift.point_estimate(900e6, 0.85, 1.3) > 900e6 * 1.06
    assert drift.point_estimate(900e6, 0.85, 0.5) < 900e6 * 0.96


def test_ends_are_added_beyond_the_points_and_near_the_least_margin():
    # band 5 locks down to 0.45 V (margin 0.05 V), band 6 up to 1.2 V (0.10 V), band 7 at 0.71 V
    curves = {HOT: {5: [(0.55, 800e6), (1.15, 860e6)], 6: [(0.55, 840e6), (1.15, 900e6)],
                    7: [(0.55, 880e6), (1.15, 940e6)]}}
    targets = {5: [790e6, 820e6], 6: [880e6, 905e6], 7: [896e6]}
    assert drift.refinements(curves, targets) == {HOT: [(5, 0.4), (5, 0.5), (6, 1.2), (6, 1.3)]}
    # band 6 now ends at 1.117 V, inside its points, where the line holds
    targets[6] = [880e6, 896.7e6]
    assert drift.refinements(curves, targets) == {HOT: [(5, 0.4), (5, 0.5)]}
    # a point already measured is not asked for again
    curves[HOT][5].append((0.5, 795e6))
    assert drift.refinements(curves, targets) == {HOT: [(5, 0.4)]}


def test_ends_follow_each_side_in_either_order():
    cold = {3: [(0.55, 800e6), (1.15, 860e6)]}
    hot = {3: [(0.55, 812e6), (1.15, 872e6)]}
    # 798 MHz locks at 0.53 V cold and 0.41 V hot, 871 MHz at 1.26 V and 1.14 V: the least
    # margin is 0.01 V (hot, low), and the cold high side lies beyond its points at 0.04 V
    targets = {3: [798e6, 871e6]}
    for curves in ({COLD: cold, HOT: hot}, {HOT: hot, COLD: cold}):
        added = drift.refinements(curves, targets)
        assert added[COLD] == [(3, 1.2), (3, 1.3)]
        assert added[HOT] == [(3, 0.4), (3, 0.5)]


def test_ring_frequency_from_a_known_wave(tmp_path):
    sine_run(tmp_path / "a.txt", 700e6)
    sine_run(tmp_path / "b.txt", 1.4e9)
    assert drift.wave_frequency(tmp_path / "a.txt", 1.8) == pytest.approx(700e6, rel=1e-4)
    assert drift.wave_frequency(tmp_path / "b.txt", 1.8) == pytest.approx(1.4e9, rel=1e-4)


def test_a_missing_short_or_garbled_ring_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.wave_frequency(tmp_path / "missing.txt", 1.8)
    (tmp_path / "garbled.txt").write_text(" time v(vco_out)\n 0 0.1\n 1e-9 garbled\n")
    with pytest.raises(MeasureError):
        drift.wave_frequency(tmp_path / "garbled.txt", 1.8)
    write_wrdata(tmp_path / "flat.txt", {"time": np.linspace(0, 10e-9, 11), "v(vco_out)": np.zeros(11)})
    with pytest.raises(drift.DriftError):
        drift.wave_frequency(tmp_path / "flat.txt", 1.8)
    # three edges after the settling time are too few
    sine_run(tmp_path / "short.txt", 500e6, stop=9.4e-9)
    with pytest.raises(drift.DriftError):
        drift.wave_frequency(tmp_path / "short.txt", 1.8)


def test_vpreset_from_the_search_log():
    assert drift.preset_voltage("x\nvpreset = 8.0812e-01\ny\n") == pytest.approx(0.80812)
    for log in ("", "vpreset = 0.8\nvpreset = 0.8\n", "vpreset = nan-ish\n", "vpreset = 1.8\n"):
        with pytest.raises(drift.DriftError):
            drift.preset_voltage(log)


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
    # coarse 1 (bits 1, 0) for edges 2 and 3, then coarse 3 from 55 ns, 14 ns after edge 3
    assert "vsearch_coarse0 search_coarse0 0 pwl(0 1.8 5.5e-08 1.8 5.51e-08 1.8)" in deck
    assert "vsearch_coarse1 search_coarse1 0 pwl(0 0 5.5e-08 0 5.51e-08 1.8)" in deck
    assert "pulse(0 {vdd*search} 75n" not in deck
    assert "rise=2 targ v(ref_dtc)" in deck and "rise=5 targ v(ref_dtc)" in deck
    assert "echo coarse setting 3 spans $&span s from $&low_1 s" in deck
    assert "tran 10p 9e-08 0 2n" in deck
    four = drift.dtc_deck(COLD, Path("h.spice"), Path("n.spice"), [0, 1, 2, 3])
    assert "pwl(0 0 5.5e-08 0 5.51e-08 1.8 9.5e-08 1.8 9.51e-08 0 1.35e-07 0 1.351e-07 1.8)" in four
    assert "rise=9 targ v(ref_dtc)" in four and "tran 10p 1.7e-07 0 2n" in four


def test_dtc_deck_fails_without_its_coarse_sources(tmp_path, monkeypatch):
    deck = tmp_path / "dtc.sp"
    deck.write_text("title\nvsearch_coarse1 a 0 pulse(0 1 1n)\n.control\n.endc\n")
    monkeypatch.setattr(drift, "DTC_DECK", deck)
    with pytest.raises(drift.DriftError):
        drift.dtc_deck(COLD, Path("h.spice"), Path("n.spice"), [1])


def test_main_fails_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(drift.DriftError):
        drift.main([])


# the coarse table's exponent against the drift runs (schematic, 2026-12-21)
@pytest.mark.parametrize("band_hz, tt_band_hz, step, tt_step", [
    (879.2e6, 1127.3e6, 16.288e-12, 10.752e-12),  # ss at 100 C, band 13, coarse 1
    (822.9e6, 582.3e6, 6.896e-12, 10.752e-12),  # ff at 100 C, band 0, coarse 1
    (812.2e6, 582.3e6, 6.736e-12, 10.752e-12),  # ff at -40 C, band 0, coarse 1
])
def test_dtc_exponent_predicts_the_corner_steps(band_hz, tt_band_hz, step, tt_step):
    predicted = tt_step * (band_hz / tt_band_hz) ** -tables.DTC_EXPONENT
    assert 1.0 < step / predicted < 1.1
    # the first ring's exponent of 1.8 puts the fast die's step 14 to 20 % off
    if band_hz / tt_band_hz > 1:
        assert step / (tt_step * (band_hz / tt_band_hz) ** -1.8) > 1.1


# loop at the held lock points
COLD_LOW, HOT_HIGH = drift.Condition(-40.0, 1.71), drift.Condition(100.0, 1.89)


def held_case(ratio, hold, band, vtune):
    return drift.Case(word=word(ratio), choose=COLD, hold=hold, band=band, vtune=vtune, coarse=1,
                      gain_choose=100.0, gain_hold=100.0)


def test_segment_gain_is_the_slope_of_the_line_at_the_lock_voltage():
    curve = [(1.15, 960e6), (0.4, 780e6), (0.55, 840e6)]
    assert drift.segment_gain(curve, 0.45) == pytest.approx(400e6)
    assert drift.segment_gain(curve, 0.8) == pytest.approx(200e6)
    # beyond the points, the end segments carry on
    assert drift.segment_gain(curve, 0.3) == pytest.approx(400e6)
    assert drift.segment_gain(curve, 1.25) == pytest.approx(200e6)


def test_loop_candidates_take_the_least_and_most_gain_at_each_end_in_either_order():
    # band 3 bends at low vtune: 400 MHz/V below 0.55 V, 200 MHz/V above; band 9 has 150 MHz/V
    curves = {hold: {3: [(0.4, 780e6), (0.55, 840e6), (1.15, 960e6)], 9: [(0.55, 900e6), (1.15, 990e6)]}
              for hold in (COLD_LOW, HOT_HIGH)}
    low = held_case(16.2, COLD_LOW, 3, 0.45)     # 400 MHz/V at 810 MHz, 49 %/V
    middle = held_case(17.5, COLD_LOW, 3, 0.8)   # 200 MHz/V at 875 MHz, 23 %/V
    flat = held_case(19.0, COLD_LOW, 9, 1.0)     # 150 MHz/V at 950 MHz, 16 %/V
    hot = held_case(17.5, HOT_HIGH, 3, 0.8)
    cases = [low, middle, flat, hot]
    for order in (cases, cases[::-1]):
        chosen = drift.loop_candidates(order, curves)
        assert {id(case) for case in chosen} == {id(low), id(flat), id(hot)}
        assert len(chosen) == 3
    with pytest.raises(drift.DriftError):
        drift.loop_candidates([], curves)


def test_local_gain_from_the_runs_either_side():
    assert drift.local_gain(900e6 - 7e6, 900e6 + 7e6) == pytest.approx(140e6)
    assert drift.local_gain(900e6 - 7e6, 900e6 + 7e6, step=0.025) == pytest.approx(280e6)
    with pytest.raises(drift.DriftError):
        drift.local_gain(900e6 + 3.5e6, 900e6 - 3.5e6)
    with pytest.raises(drift.DriftError):
        drift.local_gain(900e6, float("nan"))


LOOP_F = np.geomspace(1e3, 1e8, 101)
R1, C1 = 8.49e3, 108e-12


def known_loop(icp=100e-6, kvco=139e6, vtoi=None):
    transimpedance = continuous_ladder(R1, C1)(LOOP_F)
    return drift.held_loop(held_case(18.25, HOT_HIGH, 9, 0.8), kvco, icp, LOOP_F, transimpedance,
                           np.ones(LOOP_F.size) if vtoi is None else vtoi)


def continuous_ladder(r1, c1):
    from model import continuous
    return continuous.ladder(r1, c1, 0.0)


def test_held_loop_bandwidth_matches_the_second_order_closed_form():
    from model import continuous
    loop = known_loop()
    _, _, crossover, margin = continuous.second_order_closed_forms(100e-6, 139e6, 18.25, R1, C1)
    assert loop.bandwidth == pytest.approx(crossover, rel=1e-3)
    # the detector's half-period delay takes 360 fc / (2 fref) degrees from R1 C1's margin
    assert loop.margin == pytest.approx(margin - 180 * crossover / 50e6, abs=0.05)
    assert loop.relative_gain == pytest.approx(139e6 / 912.5e6)
    # twice the pump current moves the crossover up, and so does twice the gain
    assert known_loop(icp=200e-6).bandwidth > 1.5 * loop.bandwidth
    assert known_loop(kvco=278e6).bandwidth == pytest.approx(known_loop(icp=200e-6).bandwidth)


def test_held_loop_takes_the_vtoi_lag_normalized_to_its_first_point():
    loop = known_loop()
    # a transfer of 2 at DC is normalized away
    assert known_loop(vtoi=np.full(LOOP_F.size, 2.0)).bandwidth == pytest.approx(loop.bandwidth)
    # a lag of 5 degrees above the first point takes 5 from the margin
    lag = np.exp(-1j * np.radians(5.0)) * np.ones(LOOP_F.size)
    lag[0] = 1.0
    assert known_loop(vtoi=lag).margin == pytest.approx(loop.margin - 5.0, abs=0.05)
    # the same phase at every point, the first included, is normalized to none
    assert known_loop(vtoi=np.exp(-1j * np.radians(5.0)) * np.ones(LOOP_F.size)).margin == pytest.approx(loop.margin)


def test_held_loop_refuses_a_garbled_run():
    with pytest.raises(drift.DriftError):
        known_loop(icp=-100e-6)
    with pytest.raises(drift.DriftError):
        known_loop(vtoi=np.zeros(LOOP_F.size))
    with pytest.raises(drift.DriftError):
        drift.held_loop(held_case(18.25, HOT_HIGH, 9, 0.8), 139e6, 100e-6, LOOP_F,
                        np.full(LOOP_F.size, np.nan), np.ones(LOOP_F.size))


def test_loop_extremes_in_either_order():
    def loop(bandwidth, margin):
        return drift.HeldLoop(case=held_case(18.25, HOT_HIGH, 9, 0.8), kvco=139e6, icp=100e-6,
                              bandwidth=bandwidth, margin=margin)
    narrow, wide, poor = loop(0.7e6, 62.0), loop(1.4e6, 58.0), loop(1.0e6, 54.0)
    for order in ([narrow, wide, poor], [poor, wide, narrow]):
        least, most, margin = drift.loop_extremes(order)
        assert least is narrow and most is wide and margin is poor
    with pytest.raises(drift.DriftError):
        drift.loop_extremes([])


def test_loop_deck_runs_the_filter_then_the_ring_either_side():
    deck = drift.loop_deck(HOT_HIGH, Path("h.spice"), Path("n.spice"), [(5, 0.4321), (12, 1.2)],
                           [(5, 0.3821, 0.8e9), (5, 0.4821, 0.8e9)])
    assert deck.index(".include n.spice") < deck.index("vmeter_vring xvco.vring vring_hold 0") < deck.index(".control")
    assert "alter vtune_source dc = 0.4321" in deck and deck.count(f"\n{drift.LOOP_AC}\n") == 2
    assert f"wrdata {drift.loop_file(1)} z_real z_imag g_real g_imag" in deck
    assert "let z = v(vtune)/(-i(vtune_source))" in deck
    # the ring runs come after every AC run, with only vco_out saved and one time step for both
    assert deck.rindex(drift.LOOP_AC) < deck.index("alter chold_vring = 1e-18") < deck.index("save vco_out") \
        < deck.index("\ntran ")
    assert deck.count("\ntran 2.3585e-11 ") == 2 and "wrdata ring_5_0.4821.txt v(vco_out)" in deck


def test_pump_deck_holds_vctrl_at_each_vtune():
    deck = drift.pump_deck(HOT_HIGH, Path("h.spice"), Path("n.spice"), [0.4321, 1.2])
    assert deck.index(".include h.spice") < deck.index(".include n.spice") < deck.index("xcp up upb dn dnb")
    assert str(drift.RING_FIXTURE) not in deck
    assert "rup up vdd 1k" in deck and "rdn dn 0 1k" in deck and f"vtrim_force xcp.trim 0 {drift.PUMP_TRIM:g}" in deck
    assert deck.index("alter vvctrl dc = 0.4321") < deck.index("echo pump_up_0 = $&up_0") \
        < deck.index("alter vvctrl dc = 1.2") < deck.index("echo pump_up_1 = $&up_1")


def test_pump_currents_from_the_deck_lines():
    log = "pump_up_1 = 8.5e-05\nnoise\npump_up_0 = 1.0e-04\n"
    assert drift.pump_currents(log, 2) == [1.0e-04, 8.5e-05]
    with pytest.raises(drift.DriftError, match="point \\[2\\]"):
        drift.pump_currents(log, 3)
    with pytest.raises(drift.DriftError):
        drift.pump_currents("pump_up_0 = 1.0e-04x\n", 1)


def test_loop_response_from_a_written_run(tmp_path):
    path = tmp_path / "loop_0.txt"
    write_wrdata(path, {"frequency": LOOP_F, "z_real": np.ones(LOOP_F.size), "z_imag": -np.ones(LOOP_F.size),
                        "g_real": np.full(LOOP_F.size, 2.0), "g_imag": np.zeros(LOOP_F.size)})
    frequency, transimpedance, vtoi = drift.loop_response(path)
    assert transimpedance[3] == pytest.approx(1 - 1j) and vtoi[5] == pytest.approx(2.0)
    write_wrdata(path, {"frequency": LOOP_F, "z_real": np.ones(LOOP_F.size)})
    with pytest.raises(MeasureError):
        drift.loop_response(path)
    with pytest.raises(MeasureError):
        drift.loop_response(tmp_path / "missing.txt")
