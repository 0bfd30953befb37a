"""Figures of the loop filter bench: poles, zero and parts from the AC run, and the preset time."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, crossings, load_columns, print_figure

FIT_LOW = 1e3
FIT_HIGH = 100e6
PRESET_SHARE = 0.01
AC_COLUMNS = ("frequency", "z_real", "z_imag", "t_real", "t_imag")
TRAN_COLUMNS = ("time", "hold_wave", "vctrl_wave", "zero_wave", "preset_wave")
OP_COLUMNS = ("leak_low", "leak_high")


def solve(rows, target):
    """Real least squares of complex rows, each row scaled to unit target.

    The unknowns span some thirty decades, so the columns are normalised before the
    solve and the solution scaled back.
    """
    scale = np.abs(target)
    rows = rows / scale[:, None]
    target = target / scale
    a = np.vstack([rows.real, rows.imag])
    b = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(a, axis=0)
    solution, *_ = np.linalg.lstsq(a / norms, b, rcond=None)
    return solution / norms


def filter_fit(f, z_in, z_tune):
    """Zero, two poles and parts of the filter from its impedance and transimpedance.

    The transimpedance to vtune is K (1 + s tz) / (s (1 + a s + b s^2)), and the
    admittance at vctrl is s C2 + s C1 / (1 + s tz) + s Cx / (1 + s t3), where t3
    comes from the vctrl-to-vtune transfer and Cx is C3 with the ring's input.
    """
    s = 2j * np.pi * f

    # transimpedance: a, b, K, K tz
    rows = np.column_stack([z_tune * s**2, z_tune * s**3, -np.ones_like(s), -s])
    a, b, gain, gain_tz = solve(rows, -z_tune * s)
    tz = gain_tz / gain
    poles = np.sort(np.abs(np.roots([b, a, 1.0]))) / (2 * np.pi)
    if tz <= 0 or poles.size != 2 or not np.all(np.isreal(np.roots([b, a, 1.0]))):
        raise MeasureError("the filter response does not fit one zero and two real poles")

    # third-pole time constant from the transfer
    transfer = z_tune / z_in
    (t3,) = solve(s[:, None], 1.0 / transfer - 1.0)

    # parts at vctrl
    rows = np.column_stack([s, s / (1 + s * tz), s / (1 + s * t3)])
    c2, c1, _ = solve(rows, 1.0 / z_in)
    return {"zero": 1 / (2 * np.pi * tz), "pole2": poles[0], "pole3": poles[1],
            "tune_pole": 1 / (2 * np.pi * t3), "r1": tz / c1, "c1": c1, "c2": c2}


def preset_time(t, hold, nodes, preset):
    """From hold rising to the last time any node is off the final preset level by PRESET_SHARE."""
    start = crossings(t, hold, 0.5 * hold.max(), "rise")
    if start.size == 0:
        raise MeasureError("hold never rises")
    final = preset[-1]
    after = t >= start[0]
    off = np.zeros(np.count_nonzero(after), dtype=bool)
    for node in nodes:
        off |= np.abs(node[after] - final) > PRESET_SHARE * final
    if off[-1]:
        raise MeasureError("the filter has not reached the preset level by the end of the run")
    if not np.any(off):
        raise MeasureError("the filter was already at the preset level when hold rose")
    return float(t[after][np.nonzero(off)[0][-1]] - start[0])


def ac_figures(ac):
    band = (ac["frequency"] >= FIT_LOW) & (ac["frequency"] <= FIT_HIGH)
    # four unknowns in the transimpedance, and each point gives two equations
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"{np.count_nonzero(band)} AC points between {FIT_LOW:g} and {FIT_HIGH:g} Hz, too few to fit")
    z_in = ac["z_real"][band] + 1j * ac["z_imag"][band]
    z_tune = ac["t_real"][band] + 1j * ac["t_imag"][band]
    fit = filter_fit(ac["frequency"][band], z_in, z_tune)
    return {
        "zero_khz": fit["zero"] / 1e3,
        "pole2_mhz": fit["pole2"] / 1e6,
        "pole3_mhz": fit["pole3"] / 1e6,
        "tune_pole_mhz": fit["tune_pole"] / 1e6,
        "r1_kohm": fit["r1"] / 1e3,
        "c1_pf": fit["c1"] * 1e12,
        "c2_pf": fit["c2"] * 1e12,
    }


def leak_pa(leak):
    """Open switch at both ends of the pump's range, the larger magnitude."""
    return 1e12 * max(abs(leak["leak_low"][0]), abs(leak["leak_high"][0]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    ac = load_columns(folder / "lpf_ac.txt", AC_COLUMNS)
    for name, value in ac_figures(ac).items():
        print_figure(name, value)

    tran = load_columns(folder / "lpf_tran.txt", TRAN_COLUMNS)
    nodes = (tran["vctrl_wave"], tran["zero_wave"])
    print_figure("preset_us", 1e6 * preset_time(tran["time"], tran["hold_wave"], nodes, tran["preset_wave"]))

    leak = load_columns(folder / "lpf_op.txt", OP_COLUMNS)
    print_figure("hold_leak_pa", leak_pa(leak))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lpf_post: {error}", file=sys.stderr)
        sys.exit(1)
