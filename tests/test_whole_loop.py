import importlib.util

import numpy as np
import pytest

from benches import loop
from benches import whole_loop
from benches.whole_loop import WholeError

CP_PORTS = "up upb dn dnb ref_clk pump_enable ibias vctrl vdd vss"


def schematics(folder, cells=("refbuf", "cp", "lpf")):
    folder.mkdir()
    for cell in cells:
        ports = CP_PORTS if cell == "cp" else "a b vdd vss"
        extra = "\n.subckt cp_main a b\n.ends" if cell == "cp" else ""
        body = "XMAIN up upb dn dnb trim vctrl cp_main" if cell == "cp" else "R1 a b 1k"
        (folder / f"{cell}.spice").write_text(f"** {cell}\n.subckt {cell} {ports}\n{body}\n.ends{extra}\n")
    return folder


# netlist
def test_netlist_takes_cp_from_its_own_file(tmp_path):
    cells = schematics(tmp_path / "cells")
    extracted = tmp_path / "cp_extracted.spice"
    extracted.write_text("* flat\n.subckt cp up upb dn dnb ref_clk pump_enable\n+ ibias vctrl vdd vss\nC1 vctrl 0 1f\nC2 trim 0 1f\n.ends\n.end\n")
    output = whole_loop.assemble_netlist(["refbuf", "cp", "lpf"], extracted, tmp_path / "out.spice", cells)
    text = output.read_text()
    assert "C1 vctrl 0 1f" in text and "cp_main" not in text
    assert text.index(".subckt refbuf") < text.index(".subckt cp ") < text.index(".subckt lpf")
    assert ".end\n" not in text.replace(".ends", "")


def test_netlist_with_the_schematic_pump(tmp_path):
    cells = schematics(tmp_path / "cells")
    text = whole_loop.assemble_netlist(["refbuf", "cp"], cells / "cp.spice", tmp_path / "out.spice", cells).read_text()
    assert len(whole_loop.subckt_ports(text, "cp")) == 1 and "cp_main" in text


def test_netlist_fails_on_a_missing_pump(tmp_path):
    cells = schematics(tmp_path / "cells")
    with pytest.raises(WholeError, match="missing"):
        whole_loop.assemble_netlist(["cp"], tmp_path / "extracted/cp.spice", tmp_path / "out.spice", cells)
    assert not (tmp_path / "out.spice").exists()


def test_netlist_fails_on_no_cp_or_two(tmp_path):
    cells = schematics(tmp_path / "cells")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt cp_main a b\n.ends\n")
    with pytest.raises(WholeError, match="0 times"):
        whole_loop.assemble_netlist(["refbuf", "cp"], wrong, tmp_path / "out.spice", cells)
    (cells / "lpf.spice").write_text(f".subckt cp {CP_PORTS}\n.ends\n.subckt lpf a b\n.ends\n")
    with pytest.raises(WholeError, match="2 times"):
        whole_loop.assemble_netlist(["cp", "lpf"], cells / "cp.spice", tmp_path / "out.spice", cells)


def test_netlist_fails_on_other_ports(tmp_path):
    cells = schematics(tmp_path / "cells")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt cp upb up dn dnb ref_clk pump_enable ibias vctrl vdd vss\n.ends\n")
    with pytest.raises(WholeError, match="ports"):
        whole_loop.assemble_netlist(["cp"], swapped, tmp_path / "out.spice", cells)


def test_netlist_fails_without_the_trim_node(tmp_path):
    cells = schematics(tmp_path / "cells")
    unnamed = tmp_path / "unnamed.spice"
    unnamed.write_text(f".subckt cp {CP_PORTS}\nC1 a_120_48# 0 1f\n.ends\n.subckt other trim\nC1 trim 0 1f\n.ends\n")
    with pytest.raises(WholeError, match="trim"):
        whole_loop.assemble_netlist(["cp"], unnamed, tmp_path / "out.spice", cells)


# corner files
def test_loop_cells_come_from_the_loop_bench(tmp_path):
    cells = whole_loop.loop_cells()
    assert cells[0] == "refbuf" and "cp" in cells and "vco" in cells
    garbled = tmp_path / "rawtide.toml"
    garbled.write_text('[[bench]]\nname = "model"\ncell = ["cp"]\n')
    with pytest.raises(WholeError):
        whole_loop.loop_cells(garbled)
    garbled.write_text("[[bench\n")
    with pytest.raises(WholeError):
        whole_loop.loop_cells(garbled)


def test_header_is_the_tt_corner(tmp_path):
    path, vdd, temp = whole_loop.write_header(tmp_path)
    text = path.read_text()
    assert vdd == 1.8 and temp == 27
    assert "corners/tt.spice" in text and ".temp 27" in text and ".option seed=1" in text


def test_header_fails_on_an_unknown_corner(tmp_path):
    with pytest.raises(WholeError, match="nokit"):
        whole_loop.write_header(tmp_path, "nokit")


# ring probes
def test_next_vtune_from_the_gain_then_a_secant():
    target = loop.TARGET_HZ
    assert whole_loop.next_vtune([(0.8, target - 1e6)], 100e6) == pytest.approx(0.81)
    assert whole_loop.next_vtune([(0.8, target + 2e6)], 100e6) == pytest.approx(0.78)
    # a curve of 200 MHz/V, which the secant finds although the gain given is half that
    points = [(0.8, target - 4e6), (0.81, target - 2e6)]
    assert whole_loop.next_vtune(points, 100e6) == pytest.approx(0.82)
    assert whole_loop.next_vtune(points[::-1], 100e6) == pytest.approx(0.82)


def test_next_vtune_fails_without_a_rising_curve():
    with pytest.raises(WholeError):
        whole_loop.next_vtune([], 100e6)
    with pytest.raises(WholeError, match="gain"):
        whole_loop.next_vtune([(0.8, 900e6), (0.81, 899e6)], 100e6)
    with pytest.raises(WholeError, match="gain"):
        whole_loop.next_vtune([(0.8, 900e6), (0.81, 900e6 + 10)], 100e6)
    with pytest.raises(WholeError, match="same vtune"):
        whole_loop.next_vtune([(0.8, 900e6), (0.8, 901e6)], 100e6)


def presets(vtune=0.8, kvco=100e6):
    return loop.Presets(band=9, coarse=1, gain=26000, bbtrim=60, vctrl=vtune, vtune=vtune, zero=vtune, trim=0.9,
                        curve=[(0.7, 880e6), (0.9, 940e6)], kvco_hz_per_v=kvco, static_s=-5e-12, icp=50e-6,
                        dtc_delay0=1e-9, dtc_step=10e-12)


def test_find_vtune_walks_a_curve_steeper_than_its_gain(tmp_path, monkeypatch):
    def ring(vtune):
        return loop.TARGET_HZ + 150e6 * (vtune - 0.81) + 2e9 * (vtune - 0.81) ** 2

    seen = []

    def probe(corner, start, folder, index):
        assert start.vtune == start.vctrl == start.zero
        seen.append(start.vtune)
        return ring(start.vtune), 100.0

    monkeypatch.setattr(whole_loop, "probe", probe)
    vtune, records = whole_loop.find_vtune(None, presets(), tmp_path)
    assert abs(ring(vtune) / loop.TARGET_HZ - 1) <= whole_loop.PROBE_TOLERANCE
    assert len(records) == len(seen) <= 4 and seen[0] == 0.8
    assert records[0]["offset_ppm"] == pytest.approx(1e6 * (ring(0.8) / loop.TARGET_HZ - 1))


def test_find_vtune_fails_on_a_ring_that_never_reaches(tmp_path, monkeypatch):
    monkeypatch.setattr(whole_loop, "probe", lambda corner, start, folder, index: (loop.TARGET_HZ * 0.99 + start.vtune, 1.0))
    with pytest.raises(WholeError):
        whole_loop.find_vtune(None, presets(), tmp_path)


# report
FIGURES = dict(freq_error_ppm=1.0, static_error_ps=9.0, settle_drift_ps=0.5, sawtooth_pp_ps=15.0,
               lock_start_error_ps=-12.0, step_start_error_ps=-203.0, step_error_pct=2.0, settle_cpu_s=700.0)


def test_comparison_keeps_each_run_in_its_column():
    whole = dict(FIGURES, static_error_ps=20.0, step_error_pct=8.0)
    rows = {row[0]: row[1:] for row in whole_loop.comparison_rows(whole, FIGURES, -5.0)}
    assert rows["Static error, magnitude of the window's mean (ps)"] == ("20.00", "9.00", "5.00")
    assert rows["Step response against the model (%)"] == ("8.00", "2.00", "")
    rows = {row[0]: row[1:] for row in whole_loop.comparison_rows(FIGURES, whole, 4.0)}
    assert rows["Static error, magnitude of the window's mean (ps)"] == ("9.00", "20.00", "4.00")
    assert rows["First pumped error (ps)"][2] == "wanted +4.0"


def test_comparison_fails_on_a_missing_figure():
    partial = dict(FIGURES)
    del partial["settle_drift_ps"]
    with pytest.raises(KeyError):
        whole_loop.comparison_rows(partial, FIGURES, 0.0)


def test_step_rows_by_cycle_and_lengths():
    rows = whole_loop.step_rows([-200.0, -150.0], [-201.0, -140.0], [-199.0, -145.0])
    assert rows == [(1, "-200.0", "-201.0", "-199.0"), (2, "-150.0", "-140.0", "-145.0")]
    with pytest.raises(WholeError):
        whole_loop.step_rows([-200.0, -150.0], [-201.0], [-199.0, -145.0])


# plot
def plot_module():
    spec = importlib.util.spec_from_file_location("whole_loop_plot", loop.ROOT / "doc/plots/whole_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_reads_both_runs_and_refuses_a_missing_one(tmp_path):
    plot = plot_module()
    errors = np.column_stack([np.arange(6) * 20e-9, [5.0, 4.0, 3.0, 3.0, -200.0, -150.0], [0, 0, 1, 1, 2, 2]])
    for name in ("whole", "settle"):
        (tmp_path / name).mkdir()
        np.savetxt(tmp_path / name / "detector_error.txt", errors)
    np.savetxt(tmp_path / "step_response.txt", np.zeros((2, 3)))
    (tmp_path / "figures.json").write_text('{"pump": "schematic"}')
    whole, settling, step, record = plot.read_run(tmp_path)
    assert whole.shape == (6, 3) and record["pump"] == "schematic"
    (tmp_path / "settle/detector_error.txt").unlink()
    with pytest.raises(OSError):
        plot.read_run(tmp_path)
