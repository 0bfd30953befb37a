"""Measurements of the model bench on signals with known answers, and on garbled inputs."""

import numpy as np
import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches.measure import MeasureError

PERIOD = 1.1e-9
VDD = 1.8


# impulse sensitivity
def kicked_edges(shifts, kicks, start=0.0, count=80):
    """Edge times of six kinds spread over the period, each later by the shifts of the kicks before it."""
    rows = []
    for kind in range(6):
        times = start + kind * PERIOD / 6 + np.arange(count) * PERIOD
        later = np.array([shifts[kicks < time].sum() for time in times])
        rows.append(np.column_stack([times + later, np.full(count, kind)]))
    edges = np.concatenate(rows)
    return edges[np.argsort(edges[:, 0])]


def test_phase_shifts_recover_each_kick():
    kicks = blocks.kick_times(PERIOD, kicks=8)
    shifts = np.array([3e-12, -2e-12, 5e-12, 0.5e-12, -4e-12, 1e-12, 2.5e-12, -1e-12])
    period, found, residual = blocks.phase_shifts(kicked_edges(shifts, kicks), kicks, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-15


def test_phase_shifts_need_clean_periods_before_the_first_kick():
    kicks = blocks.kick_times(PERIOD, kicks=4, warmup=1)
    with pytest.raises(blocks.BlockError):
        blocks.phase_shifts(kicked_edges(np.zeros(4), kicks), kicks, PERIOD)


def ring_waves(time, kicks, shifts):
    """Three ring nodes a third of a period apart, each delayed by the kicks before."""
    delay = np.array([shifts[kicks < t].sum() for t in time])
    return [VDD / 2 * (1 + np.sin(2 * np.pi * ((time - delay) / PERIOD - node / 3))) for node in range(3)]


def test_a_delaying_kick_gives_a_negative_sensitivity():
    kicks = blocks.kick_times(PERIOD, kicks=4)
    shifts = np.array([2e-12, 2e-12, -1e-12, 4e-12])
    time = np.arange(0, kicks[-1] + 3 * PERIOD, PERIOD / 400)
    phases, sensitivity, period, _ = blocks.impulse_sensitivity(time, ring_waves(time, kicks, shifts), kicks,
                                                                PERIOD, VDD / 2, charge=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    expected = -2 * np.pi * shifts / PERIOD / 1e-15
    assert np.all(np.diff(phases) > 0)
    assert sorted(sensitivity) == pytest.approx(sorted(expected), rel=0.02)


def test_kick_source_carries_the_charge():
    text = blocks.kick_source([1e-9], charge=2e-15, width=10e-12)
    values = [float(word) for line in text.splitlines()[1:] for word in line.lstrip("+ ").split()
              if word not in (")",)]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2e-15, rel=1e-9)


def test_freeze_outside_the_run_fails():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(blocks.BlockError):
        blocks.freeze_levels(time, [np.zeros(100)], 4.5e-9, PERIOD)


# noise files
def write_noise(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_load_noise_tells_devices_from_their_parts(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.m1", "onoise.m.x1.m1.1overf", "onoise.m.x1.m1.id",
             "onoise_r.x1.r1", "onoise_r.x1.r1_1overf", "onoise_r.x1.r1_thermal"]
    write_noise(tmp_path / "noise.txt", names, [[1e3, 9, 5, 4, 1, 2, 0, 2], [1e4, 3, 2, 1, 1, 2, 0, 2]])
    frequency, devices = blocks.load_noise(tmp_path / "noise.txt")
    assert frequency.tolist() == [1e3, 1e4]
    assert sorted(devices) == ["m.x1.m1", "r.x1.r1"]
    assert devices["m.x1.m1"][0].tolist() == [5, 2]
    assert devices["m.x1.m1"][1].tolist() == [4, 1]


def test_noise_file_without_devices_fails(tmp_path):
    write_noise(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [[1e3, 1.0], [1e4, 1.0]])
    with pytest.raises(blocks.BlockError):
        blocks.load_noise(tmp_path / "noise.txt")


def test_flicker_part_without_its_total_fails(tmp_path):
    write_noise(tmp_path / "noise.txt", ["frequency", "onoise.m.x1.m1.1overf"], [[1e3, 1.0], [1e4, 1.0]])
    with pytest.raises(blocks.BlockError):
        blocks.load_noise(tmp_path / "noise.txt")


def test_garbled_noise_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise.m.x1.m1 onoise.m.x1.m1.1overf\n1e3 2 x\n")
    with pytest.raises(MeasureError):
        blocks.load_noise(tmp_path / "noise.txt")


def test_split_noise_recovers_white_level_and_flicker_law():
    frequency = np.geomspace(1e3, 1e7, 5)
    flicker = 2e-18 / frequency**0.85
    white, coefficient, exponent = blocks.split_noise(frequency, 3e-24 + flicker, flicker, 1e6, 1e3, 1e5)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert coefficient == pytest.approx(2e-18, rel=1e-6)
    assert exponent == pytest.approx(0.85, rel=1e-6)


# decks
def test_compose_puts_negative_values_in_parentheses_and_pads_one_value():
    text = blocks.compose_block({"run_vbn": [0.0, 1e-6, -1e-6], "isf_band": [8]}, counts={"run_count": 3})
    assert "compose run_vbn values 0 1e-06 (-1e-06) (-1e-06)" in text
    assert "compose isf_band values 8 8" in text
    assert "let run_count = 3" in text


def test_compose_of_nothing_fails():
    with pytest.raises(blocks.BlockError):
        blocks.compose_block({"run_bands": []})


NODES = dict(ref_dtc="a", div_out="b", ref_clk="c", bb_early="d", vdd="vdd", vss="0")


def test_bbpd_instance_without_trim(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bbpd ref_dtc div_out ref_clk bb_early vdd vss\n.ends\n")
    assert blocks.bbpd_instance(tmp_path / "cells.spice", "xdut", NODES).splitlines() == ["xdut a b c d vdd 0 bbpd"]


def test_bbpd_trim_pins_take_the_zero_code(tmp_path):
    trims = " ".join(f"bbtrim{bit}" for bit in range(7))
    (tmp_path / "cells.spice").write_text(f".subckt bbpd ref_dtc div_out ref_clk\n+ {trims} bb_early vdd vss\n.ends\n")
    lines = blocks.bbpd_instance(tmp_path / "cells.spice", "xdut", NODES, trim_code=64).splitlines()
    assert lines[0].split()[:4] == ["xdut", "a", "b", "c"]
    assert "vxdut_bbtrim6 xdut_bbtrim6_source 0 {vdd}" in lines
    assert "vxdut_bbtrim0 xdut_bbtrim0_source 0 0" in lines


def test_bbpd_with_an_unknown_port_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bbpd ref_dtc div_out ref_clk bb_early enable vdd vss\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.bbpd_instance(tmp_path / "cells.spice", "xdut", NODES)


def test_mismatch_header_switches_the_kit_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    corner = blocks.Corner("tt", 1.8, 27, header, tmp_path / "cells.spice", tmp_path)
    text = blocks.mismatch_header(corner, 3, tmp_path / "seed").read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=3" in text and ".option seed=1" not in text


def test_header_without_the_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    corner = blocks.Corner("tt", 1.8, 27, header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(corner, 3, tmp_path / "seed")


# DTC
def bowed(codes, start=1.17e-9, step=11.5e-12, bow=2e-16):
    loads = np.asarray(codes, dtype=float)
    return start + step * loads + bow * loads**2


def test_dtc_table_rebuilds_a_bowed_line_from_its_bit_codes():
    delays = bowed(blocks.DTC_BIT_CODES)
    full = bowed(np.arange(128))
    table, chosen = blocks.dtc_table(delays, [full[0]] * 4, [full[-1]] * 4)
    assert chosen == pytest.approx(full, abs=1e-16)
    assert table.shape == (4, 128)
    assert blocks.inl(chosen) == pytest.approx(2e-16 * 63.5**2, rel=1e-3)


def test_dtc_table_scales_other_coarse_settings_to_their_ends():
    delays = bowed(blocks.DTC_BIT_CODES, bow=0.0)
    table, _ = blocks.dtc_table(delays, [1e-9, 1.1e-9, 1.2e-9, 1.3e-9], [2e-9, 2.4e-9, 2.9e-9, 4e-9])
    assert table[1, 0] == pytest.approx(1.1e-9) and table[1, -1] == pytest.approx(2.4e-9)
    assert blocks.inl(table[3]) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("spans, chosen", [
    ([1.2e-9, 1.38e-9, 1.47e-9, 1.7e-9], 2),
    ([1.7e-9, 1.47e-9, 1.38e-9, 1.2e-9], 1),
    ([1.0e-9, 1.2e-9, 1.3e-9, 2.0e-9], 2),
])
def test_coarse_choice(spans, chosen):
    assert blocks.choose_coarse(spans) == chosen


def test_dtc_cycle_with_two_output_rises_fails():
    time = np.linspace(0, 40e-9, 4001)
    reference = np.where((time % 20e-9) < 10e-9, VDD, 0.0)
    output = np.where(((time - 2e-9) % 5e-9) < 2.5e-9, VDD, 0.0)
    data = {"time": time, "v(ref_buf)": reference, "v(ref_dtc)": output}
    with pytest.raises(blocks.BlockError):
        blocks.dtc_delays(data, VDD, 2)


# pump and detector
def pump_wave(charge, overlap, cycles=16):
    time = np.arange(0, cycles * 20e-9 + 13.5e-9, 10e-12)
    phase = (time - 3.5e-9) % 20e-9
    reference = np.where((time >= 3.5e-9) & (phase < 10e-9), VDD, 0.0)
    up = np.where((time >= 3.5e-9) & (phase > 0.1e-9) & (phase < 0.1e-9 + overlap), VDD, 0.0)
    dn = np.where((time >= 3.5e-9) & (phase > 0.12e-9) & (phase < 0.12e-9 + overlap), VDD, 0.0)
    current = np.where((time >= 3.5e-9) & (phase > 0.5e-9) & (phase < 1.5e-9), charge / 1e-9, 0.0)
    return {"time": time, "i_vctrl": current, "trim": np.full(time.size, 0.9), "reference": reference,
            "up_wave": up, "dn_wave": dn}


@pytest.mark.parametrize("charge", [0.5e-15, -1.2e-15])
def test_pump_cycles_read_charge_and_reset_pulse(charge):
    found = blocks.pump_cycles(pump_wave(charge, 300e-12), VDD)
    assert found["charge"] == pytest.approx(charge, rel=0.02)
    assert found["reset"] == pytest.approx(280e-12, abs=15e-12)
    assert found["trim"] == pytest.approx(0.9)


def test_pump_run_without_a_dn_pulse_fails():
    data = pump_wave(0.5e-15, 300e-12)
    data["dn_wave"] = np.zeros(data["time"].size)
    with pytest.raises(blocks.BlockError):
        blocks.pump_cycles(data, VDD)


# edges
def test_edge_window_is_the_time_from_rail_to_mid_supply_at_the_crossing_slope():
    time = np.linspace(0, 4e-9, 4001)
    ramp = np.clip((time - 1e-9) * 1e9, 0, VDD)
    data = {"time": time, "v(ref_buf)": np.full(time.size, VDD), "v(xdtc.ref_b)": ramp}
    for name in ("ramp", "sharp1", "sharp2", "sharp3", "ref_dtc"):
        column = dict(blocks.EDGE_BLOCKS["dtc"])[name]
        data[column] = ramp
    points = blocks.edge_points("dtc", data, 0.5e-9, VDD)
    assert points[0]["instant"] == pytest.approx(1.9e-9, abs=2e-12)
    assert points[0]["window"] == pytest.approx(0.9e-9, rel=1e-3)


def test_node_that_never_switches_fails():
    time = np.linspace(0, 4e-9, 401)
    data = {column: np.zeros(time.size) for _, column in blocks.EDGE_BLOCKS["refbuf"]}
    data["time"] = time
    with pytest.raises(blocks.BlockError):
        blocks.edge_points("refbuf", data, 0.0, VDD)


# choices of the bench
@pytest.mark.parametrize("bandwidths, ratio", [
    ({16.0: 0.8e6, 18.25: 1.0e6, 20.0: 1.2e6}, 16.0),
    ({16.0: 1.2e6, 18.25: 1.0e6, 20.0: 0.8e6}, 20.0),
    ({16.0: 0.9e6, 18.25: 1.3e6, 20.0: 1.0e6}, 18.25),
])
def test_bandwidth_farthest_from_a_megahertz(bandwidths, ratio):
    assert bench.farthest_from_target(bandwidths) == ratio


@pytest.mark.parametrize("margins, ratio", [
    ({16.0: 57.0, 18.25: 58.0, 20.0: 59.0}, 16.0),
    ({16.0: 59.0, 18.25: 58.0, 20.0: 57.0}, 20.0),
])
def test_least_margin(margins, ratio):
    assert bench.least_margin(margins) == ratio


def test_band_measured_at_the_preset_alone_borrows_the_nearest_shape():
    points = {7: {0.85: 0.9e9}, 8: {0.4: 0.88e9, 0.85: 0.95e9, 1.3: 1.0e9}}
    curves = bench.band_curves(points)
    assert curves[7][1] == pytest.approx(np.array([0.88e9, 0.95e9, 1.0e9]) * 0.9 / 0.95)
    assert curves[8][0].tolist() == [0.4, 0.85, 1.3]


# filter
LPF_CELL = """.subckt lpf vctrl vtune hold vpreset vdd vss
XR1 zero vctrl vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1 m=1
XC1_0 zero vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=17 MF=1 m=1
XR3 vtune vctrl vss sky130_fd_pr__res_high_po W=1.41 L=42.21 mult=1 m=1
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends
"""


def test_drawn_filter_reads_parts_by_their_nodes(tmp_path):
    (tmp_path / "cells.spice").write_text(LPF_CELL)
    r1, c1, c2, r3, c3 = blocks.drawn_filter(tmp_path / "cells.spice")
    assert r1 == pytest.approx(14.0e3, rel=0.005)
    assert r3 == pytest.approx(10.0e3, rel=0.005)
    assert c1 == pytest.approx(2 * 1.818e-12, rel=0.005)
    assert c2 == pytest.approx(2e-15 * 30.15 * 17.15, rel=1e-6)
    assert c3 == pytest.approx(1.0e-12, rel=0.01)


def test_filter_without_r3_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(LPF_CELL.replace("XR3 vtune vctrl", "XR3 vtune other"))
    with pytest.raises(blocks.BlockError):
        blocks.drawn_filter(tmp_path / "cells.spice")


def test_ladder_fit_recovers_the_drawn_values():
    from model.continuous import ladder
    frequency = np.geomspace(1e3, 1e9, 121)
    values = (16.2e3, 61.9e-12, 1.4e-12, 25e3, 0.8e-12)
    found, misfit = blocks.fit_ladder(frequency, ladder(*values)(frequency), tuple(1.3 * v for v in values))
    assert found == pytest.approx(values, rel=5e-3)
    assert misfit < 1e-3


# bbpd
BBPD_LOG = "offset_ps_at_code64 = -0.22\ndelay_ps_at_code0 = 464.04\ndelay_ps_at_code127 = 616.70\n"


def bbpd_netlist(tmp_path):
    trims = " ".join(f"bbtrim{bit}" for bit in range(7))
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt bbpd ref_dtc div_out ref_clk {trims} bb_early vdd vss\n.ends\n")
    (tmp_path / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    return blocks.Corner("tt", 1.8, 27, tmp_path / "header.spice", path, tmp_path)


def test_bbpd_offset_delays_and_the_trim_step(tmp_path, monkeypatch):
    corner = bbpd_netlist(tmp_path)
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck: (BBPD_LOG, 2.0))
    offset, delays, cpu = blocks.run_bbpd(corner, tmp_path / "bbpd", None, (0, 127))
    assert offset == pytest.approx(-0.22e-12)
    assert delays == pytest.approx([464.04e-12, 616.70e-12])
    deck = (tmp_path / "bbpd" / "run.sp").read_text()
    assert "compose delay_codes values 0 127 127" in deck and "let delay_code_count = 2" in deck
    # 152.66 ps over 127 codes, later with a higher code
    assert blocks.trim_step((0, 127), delays) == pytest.approx(1.2020e-12, rel=1e-3)
    # a run without delay codes still composes a vector, and counts none
    offset, delays, _ = blocks.run_bbpd(corner, tmp_path / "seed", None)
    assert delays == [] and "let delay_code_count = 0" in (tmp_path / "seed" / "run.sp").read_text()


def test_trim_step_must_move_the_decision_later_with_the_code():
    with pytest.raises(blocks.BlockError, match="not later"):
        blocks.trim_step((0, 127), [616.7e-12, 464.0e-12])
    assert blocks.trim_step((127, 0), [616.7e-12, 464.0e-12]) == pytest.approx(1.202e-12, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.trim_step((64,), [0.0])
    with pytest.raises(blocks.BlockError):
        blocks.trim_step((0, 127), [float("nan"), 616.7e-12])


def test_bbpd_run_fails_on_a_missing_code_or_a_search_end(tmp_path, monkeypatch):
    corner = bbpd_netlist(tmp_path)
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck: (BBPD_LOG.replace("code127", "code126"), 2.0))
    with pytest.raises(blocks.BlockError, match="delay_ps_at_code127"):
        blocks.run_bbpd(corner, tmp_path / "a", None, (0, 127))
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck: (BBPD_LOG.replace("616.70", "6l6.70"), 2.0))
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.run_bbpd(corner, tmp_path / "b", None, (0, 127))
    monkeypatch.setattr(blocks, "run_ngspice", lambda deck: (BBPD_LOG.replace("-0.22", "-39.84"), 2.0))
    with pytest.raises(blocks.BlockError, match="seed 2: the offset lies at the end"):
        blocks.run_bbpd(corner, tmp_path / "c", 2)
    # the seed's run includes the header with the kit's mismatch on
    assert "header_seed2.spice" in (tmp_path / "c" / "run.sp").read_text().splitlines()[1]
    assert ".param MC_MM_SWITCH=1" in (tmp_path / "c" / "header_seed2.spice").read_text()


@pytest.mark.parametrize("offsets", [[-10.9e-12, 4.0e-12, 7.5e-12], [7.5e-12, 4.0e-12, -10.9e-12]])
def test_worst_offset_keeps_its_sign_in_either_order(offsets):
    assert bench.worst_offset(offsets) == -10.9e-12


def test_worst_offset_of_nothing_fails():
    with pytest.raises(blocks.BlockError):
        bench.worst_offset([])
    with pytest.raises(blocks.BlockError):
        bench.worst_offset([1e-12, float("nan")])


# extraction for another bench
def test_extraction_needs_its_nominal_ratio_and_the_dtc_bits_for_noise():
    with pytest.raises(ValueError, match="nominal"):
        bench.extract_parameters(None, print, bench.Scope(ratios=(16.0,), nominal=18.25))
    with pytest.raises(ValueError, match="dtc_bits"):
        bench.extract_parameters(None, print, bench.Scope(dtc_bits=False))


def test_straight_dtc_table_runs_between_the_ends():
    low = np.array([1.0, 1.1, 1.2, 1.3]) * 1e-9
    high = low + np.array([1.1, 1.4, 1.8, 2.3]) * 1e-9
    table = blocks.straight_dtc_table(low, high)
    assert table.shape == (4, 128)
    assert table[2, 0] == pytest.approx(1.2e-9) and table[2, 127] == pytest.approx(3.0e-9)
    assert table[1, 64] == pytest.approx(1.1e-9 + 1.4e-9 * 64 / 127)
    with pytest.raises(blocks.BlockError):
        blocks.straight_dtc_table(high, low)
    with pytest.raises(blocks.BlockError):
        blocks.straight_dtc_table(low[:3], high[:3])


def test_a_band_added_later_gets_its_own_curve(tmp_path, monkeypatch):
    from tests.cases import tt_parameters

    parameters = tt_parameters.parameters()
    preset = {band: float(np.interp(0.85, *parameters.curve(band))) for band in range(16)}
    points = {band: {0.85: preset[band]} for band in range(16)}
    points[8] = dict(zip(*map(list, parameters.curve(8))))
    curves = bench.band_curves(points)
    ring = dict(points=points, curves=curves, measured=[8], preset=np.array([preset[b] for b in range(16)]),
                cpu=5.0)
    extraction = bench.Extraction(parameters=parameters, trim_v=0.9, ring=ring, other={"cpu": 1.0}, misfit_db=0.1)
    corner = blocks.Corner("tt", 1.8, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    assert bench.add_band_curve(corner, extraction, 8, print) is extraction

    # band 7 measured with twice band 8's gain around its own preset point
    def ring_runs(corner, folder, bands, tunes, periods, **keywords):
        assert set(bands) == {7} and len(set(np.round(periods, 15))) == 1
        tunes = np.asarray(tunes)
        return preset[7] * (1 + 0.17 * (tunes - 0.85)), np.zeros(tunes.size), 3.0

    monkeypatch.setattr(blocks, "ring_runs", ring_runs)
    added = bench.add_band_curve(corner, extraction, 7, print)
    vtune, frequency = added.parameters.curve(7)
    assert frequency[-1] / frequency[0] == pytest.approx((1 + 0.17 * 0.45) / (1 - 0.17 * 0.45))
    assert added.ring["measured"] == [7, 8] and added.cpu_s == pytest.approx(9.0)
    # band 8 keeps its curve, a band below now borrows band 7's shape, and one above still band 8's
    assert np.allclose(added.parameters.curve(8)[1], parameters.curve(8)[1])
    low = added.parameters.curve(3)[1]
    assert low[-1] / low[0] == pytest.approx(frequency[-1] / frequency[0])
    assert np.allclose(added.parameters.curve(12)[1], curves[12][1])
    assert extraction.ring["measured"] == [8]


# the ring's feed
VCO_CELL = """.subckt vco vtune band0 band1 band2 band3 ibias bypass vco_out vdd vss
xref ibias vdd vss pg vco_ref
XMPFIX vring pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=352 nf=44
xstage1 ring3 vring vss ring1 vco_stage
xstage2 ring1 vring vss ring2 vco_stage
xstage3 ring2 vring vss ring3 vco_stage
xdecoder band0 band1 band2 band3 vdd vss en1 vco_decoder
.ends
"""


def test_vco_instances_reads_stages_and_reference(tmp_path):
    (tmp_path / "cells.spice").write_text(VCO_CELL)
    assert blocks.vco_instances(tmp_path / "cells.spice") == {"stages": ["xstage1", "xstage2", "xstage3"],
                                                                "reference": ["xref"]}


@pytest.mark.parametrize("change", [("xstage3 ring2 vring vss ring3 vco_stage\n", ""),
                                    ("xref ibias vdd vss pg vco_ref", "xref ibias vdd vss pg other_ref"),
                                    (".subckt vco ", ".subckt oscillator ")])
def test_vco_cell_without_three_stages_and_a_reference_fails(tmp_path, change):
    (tmp_path / "cells.spice").write_text(VCO_CELL.replace(*change))
    with pytest.raises(blocks.BlockError):
        blocks.vco_instances(tmp_path / "cells.spice")


INSTANCES = {"stages": ["xstage1", "xstage2", "xstage3"], "reference": ["xref"]}


@pytest.mark.parametrize("device, category", [
    ("m.xvco.xref.xmpb.msky130_fd_pr__pfet_01v8_lvt", "ring_reference"),
    ("q.xvco.xref.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "ring_reference"),
    ("m.xvco.xmpfix.msky130_fd_pr__pfet_01v8_lvt", "ring_fixed"),
    ("r.xvco.xrfilt.rbody", "ring_fixed"),
    ("r.xvco.xrfilt7.rbody", "ring_fixed"),
    ("m.xvco.xmnbypass.msky130_fd_pr__nfet_01v8_lvt", "ring_fixed"),
    ("m.xvco.xmnleak.msky130_fd_pr__nfet_01v8", "ring_fixed"),
    ("m.xvco.xmplogbyp.msky130_fd_pr__pfet_01v8_lvt", "ring_fixed"),
    ("m.xvco.xmpbias.msky130_fd_pr__pfet_01v8_lvt", "bias"),
    ("c.xvco.xcdecode.cbody", "ring_other"),
    ("m.xvco.xmpctl.msky130_fd_pr__pfet_01v8_lvt", "ring_control"),
    ("r.xvco.xrc.rbody", "ring_control"),
    ("m.xvco.xnew_device.msky130_fd_pr__nfet_01v8", "ring_other"),
    ("m.xvco.xstage2.xmp.msky130_fd_pr__pfet_01v8", None),
    ("r.xlpf.xr3.rbody", None),
    ("m.xbias.xmn_ref.msky130_fd_pr__nfet_01v8", "bias"),
])
def test_feed_devices_fall_into_their_paths(device, category):
    assert bench.feed_category(device, INSTANCES) == category


def test_vtoi_response_is_normalized_at_its_lowest_frequency():
    frequency = np.geomspace(1e3, 1e9, 61)
    pole = 30e6
    transfer = -2e-4 / (1 + 1j * frequency / pole)
    data = {"frequency": frequency, "g_real": transfer.real, "g_imag": transfer.imag}
    found_frequency, found = blocks.vtoi_response(data)
    at = np.argmin(np.abs(found_frequency - 1e6))
    assert found[0] == pytest.approx(1.0)
    lag = np.arctan(found_frequency[at] / pole) - np.arctan(found_frequency[0] / pole)
    assert -np.degrees(np.angle(found[at])) == pytest.approx(np.degrees(lag), rel=1e-6)


@pytest.mark.parametrize("data", [{"frequency": np.array([1e3, 1e4]), "g_real": np.array([1.0, 1.0])},
                                  {"frequency": np.array([1e3, 1e4]), "g_real": np.array([0.0, 1.0]),
                                   "g_imag": np.array([0.0, 0.0])},
                                  {"frequency": np.array([1e3, 1e4]), "g_real": np.array([np.nan, 1.0]),
                                   "g_imag": np.array([0.0, 0.0])}])
def test_vtoi_response_missing_zero_or_garbled_fails(data):
    with pytest.raises(blocks.BlockError):
        blocks.vtoi_response(data)
