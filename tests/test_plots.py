import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_spur_sweep_reads_every_word(tmp_path):
    spur_sweep = load("spur_sweep")
    (tmp_path / "command.log").write_text(
        "model: lock from power-up at 18.2500000: 32.35 us\n"
        "model: worst spur at 18.2500000: -43.8 dBc at 48.8 kHz\n"
        "model: worst spur at 16.0007324: -41.1 dBc at 36.6 kHz\n")
    assert spur_sweep.read_sweep(tmp_path) == [(18.25, -43.8, 48.8), (16.0007324, -41.1, 36.6)]


def test_spur_sweep_refuses_a_log_without_spurs(tmp_path):
    spur_sweep = load("spur_sweep")
    (tmp_path / "command.log").write_text("model: worst spur at 18.25: nan\n")
    with pytest.raises(ValueError):
        spur_sweep.read_sweep(tmp_path)
    with pytest.raises(FileNotFoundError):
        spur_sweep.read_sweep(tmp_path / "missing")
