"""Waveform measurements shared by the benches, the loop bench and the model."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not header:
        raise MeasureError(f"{path}: empty file")
    if any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: no vector names on the first line (set wr_vecnames)")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    return {name: table[:, index] for index, name in enumerate(header)}


def load_columns(path, names):
    """load_wrdata, failing with the file's name if any of names is not among its columns."""
    data = load_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _check_waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    span = v1 - v0
    share = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1.0), 0.0)
    return t0 + share * (t1 - t0)


def following(starts, ends):
    """Pairs each start with the first end after it; starts with none are dropped."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    index = np.searchsorted(ends, starts, side="right")
    keep = index < ends.size
    return starts[keep], ends[index[keep]]


def transitions(t, v, low, high, edge="rise"):
    """Start and end of every complete edge between low and high (low to high on a rise, high to low on a fall)."""
    if edge == "rise":
        return following(crossings(t, v, low, "rise"), crossings(t, v, high, "rise"))
    if edge == "fall":
        return following(crossings(t, v, high, "fall"), crossings(t, v, low, "fall"))
    raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, as a share of the lower band's span.

    f_low and f_high hold each band's frequency at the low and the high end of the
    control range. Bands are taken in order of frequency, whatever their codes.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("need the two ends of at least two bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise MeasureError("a band frequency is not a number")
    if np.any(f_high <= f_low):
        raise MeasureError("a band whose high end is not above its low end")
    order = np.argsort(f_low)
    low, high = f_low[order], f_high[order]
    overlap = (high[:-1] - low[1:]) / (high[:-1] - low[:-1])
    return float(100.0 * overlap.min())


def gain_pct_per_v(tune_low, freq_low, tune_high, freq_high, freq_centre):
    """Slope of frequency against control voltage between two points, as a share of freq_centre, in %/V."""
    values = np.array([tune_low, freq_low, tune_high, freq_high, freq_centre], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a gain point is not a number")
    if tune_high == tune_low:
        raise MeasureError("the two gain points sit at one control voltage")
    if min(freq_low, freq_high, freq_centre) <= 0:
        raise MeasureError("a gain point without a frequency")
    return float((freq_high - freq_low) / (tune_high - tune_low) / freq_centre * 100.0)


def pushing_pct_per_v(supply_low, freq_low, supply_high, freq_high):
    """Frequency change between two supplies over their mean frequency, in %/V, magnitude."""
    values = np.array([supply_low, freq_low, supply_high, freq_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a supply point is not a number")
    if supply_high == supply_low:
        raise MeasureError("the two supply points are equal")
    if min(freq_low, freq_high) <= 0:
        raise MeasureError("a supply point without a frequency")
    return float(abs((freq_high - freq_low) / (supply_high - supply_low)) / ((freq_low + freq_high) / 2) * 100.0)


def mismatch_pct(i_up, i_dn):
    """Worst up/down mismatch over the points, as a share of the mean current."""
    i_up = np.abs(np.atleast_1d(np.asarray(i_up, dtype=float)))
    i_dn = np.abs(np.atleast_1d(np.asarray(i_dn, dtype=float)))
    if i_up.shape != i_dn.shape or i_up.size == 0:
        raise MeasureError("up and down currents must pair up")
    mean = (i_up + i_dn) / 2.0
    if not np.all(np.isfinite(mean)) or np.any(mean <= 0):
        raise MeasureError("a pump current that is zero or not a number")
    return float(100.0 * np.max(np.abs(i_up - i_dn) / mean))


def pair_edges(t_ref, t_div, window):
    """Pairs each reference edge with the nearest divider edge, dropping pairs over window seconds apart."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_div = np.asarray(t_div, dtype=float)
    if t_ref.size == 0 or t_div.size == 0:
        raise MeasureError("no edges to pair")
    nearest = t_div[np.argmin(np.abs(t_div[None, :] - t_ref[:, None]), axis=1)]
    keep = np.abs(nearest - t_ref) <= window
    if not np.any(keep):
        raise MeasureError("no divider edge lies near a reference edge")
    return t_ref[keep], nearest[keep]


def detector_errors_ps(t_ref, t_div, window):
    """Divider edge minus reference edge for each paired cycle, in ps (positive: divider late)."""
    ref, div = pair_edges(t_ref, t_div, window)
    return (div - ref) * 1e12


def static_error_ps(t_ref, t_div, window=5e-9):
    """Magnitude of the mean detector error over the paired edges, in ps."""
    return float(abs(np.mean(detector_errors_ps(t_ref, t_div, window))))


def frequency_error_ppm(t_div, f_ref, cycles):
    """Frequency error of the divider's output over its last cycles periods, against f_ref.

    In lock the divided output runs at exactly the reference frequency, so this is also
    the output's error when cycles spans whole modulator patterns.
    """
    t_div = np.asarray(t_div, dtype=float)
    if cycles < 1 or t_div.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} divider edges, have {t_div.size}")
    span = t_div[-1] - t_div[-1 - cycles]
    measured = cycles / span
    return float(1e6 * (measured - f_ref) / f_ref)


def power_mw(t, i_supply, vdd):
    """Mean supply power over the waveform, from the supply source's current (either sign)."""
    t, i = _check_waveform(t, i_supply)
    if t[-1] <= t[0]:
        raise MeasureError("the waveform spans no time")
    charge = np.trapezoid(i, t)
    return float(abs(charge / (t[-1] - t[0])) * vdd * 1e3)


def print_figure(name, value, digits=6):
    """Prints one figure in the form signoff reads."""
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(float(value)):
        raise MeasureError(f"figure {name} has no finite value ({value!r})")
    print(f"{name} = {float(value):.{digits}g}")
