"""Phase noise at the output by source, and the integrated jitter it gives (an estimate)."""

import numpy as np

TWO_PI = 2 * np.pi
JITTER_LOW = 10e3
JITTER_HIGH = 25e6
CATEGORIES = ("ring", "ring_fixed", "ring_control", "ring_reference", "ring_other", "pump", "filter", "reference", "bias")
KINDS = ("ring_phase", "frequency", "pump_current", "tune_voltage", "reference_time")


def power_law(offset, terms):
    """Sum of coefficient / f^exponent over the terms."""
    offset = np.asarray(offset, dtype=float)
    return sum(coefficient / offset**exponent for coefficient, exponent in terms) if terms else np.zeros_like(offset)


def sampled(offset, frequency_hz, psd):
    """A sampled spectrum at the offsets, log-log between points and along its end slopes outside them.

    The end slopes are held between -2 and 0, so a spectrum is never extended faster
    than flicker-like or rising.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size < 2 or psd.shape != frequency_hz.shape:
        raise ValueError("a sampled spectrum needs matching arrays of two points or more")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("a sampled spectrum needs rising frequencies and finite, non-negative values")
    log_f = np.log(frequency_hz)
    log_s = np.log(np.maximum(psd, 1e-300))
    low_slope = np.clip((log_s[1] - log_s[0]) / (log_f[1] - log_f[0]), -2, 0)
    high_slope = np.clip((log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2]), -2, 0)
    log_x = np.log(np.asarray(offset, dtype=float))
    inside = np.interp(log_x, log_f, log_s)
    below = log_s[0] + low_slope * (log_x - log_f[0])
    above = log_s[-1] + high_slope * (log_x - log_f[-1])
    return np.exp(np.where(log_x < log_f[0], below, np.where(log_x > log_f[-1], above, inside)))


# the ring's own devices, from the impulse sensitivity
def isf_terms(sensitivity, white, flicker, exponent, stages):
    """Phase-rate noise of one device in each of `stages` equal stages.

    sensitivity (rad/C) and the device's noise current into the ring node, white
    (A^2/Hz) and flicker coefficient (A^2 Hz^(exponent - 1)), are given at evenly
    spaced points of one cycle. White noise adds as the cycle mean of h^2 S; flicker
    is slow against the cycle, so it adds through the mean of h sqrt(S), which is the
    part of the sensitivity that does not average out.
    Returns the white level and one flicker term of S_dphi/dt, in rad^2/s^2/Hz.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not sensitivity.shape == white.shape == flicker.shape or sensitivity.ndim != 1:
        raise ValueError("sensitivity and noise must be given at the same points of the cycle")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise level below zero")
    white_rate = stages * float(np.mean(sensitivity**2 * white))
    flicker_rate = stages * float(np.mean(sensitivity * np.sqrt(flicker)))**2
    return white_rate, (flicker_rate, exponent)


def source_psd(source, offset, f_ref):
    """The source's own spectrum at the offsets, before the loop: rad^2/Hz, Hz^2/Hz, A^2/Hz, V^2/Hz or s^2/Hz."""
    kind = source["kind"]
    offset = np.asarray(offset, dtype=float)
    if kind == "ring_phase":
        rate = source["white"] + power_law(offset, source.get("flicker", []))
        return rate / (TWO_PI * offset)**2
    if kind == "reference_time":
        return 2 * source["white_s2"] / f_ref + power_law(offset, source.get("flicker", []))
    if kind in ("frequency", "pump_current", "tune_voltage"):
        return sampled(offset, source["frequency_hz"], source["psd"])
    raise ValueError(f"noise source of unknown kind {kind!r}")


def output_phase_psd(source, offset, gain, ratio, icp, kvco, f_out, f_ref):
    """The source's phase noise at the output, rad^2/Hz one-sided, through the closed loop."""
    offset = np.asarray(offset, dtype=float)
    psd = source_psd(source, offset, f_ref)
    kind = source["kind"]
    suppression = np.abs(1 / (1 + gain))**2
    passing = np.abs(gain / (1 + gain))**2
    if kind == "ring_phase":
        return psd * suppression
    if kind == "frequency":
        return psd / offset**2 * suppression
    if kind == "tune_voltage":
        return psd * (kvco / offset)**2 * suppression
    if kind == "pump_current":
        return psd * (TWO_PI * ratio / icp)**2 * passing
    if kind == "reference_time":
        return psd * (TWO_PI * f_out)**2 * passing
    raise ValueError(f"noise source of unknown kind {kind!r}")


def integrated_jitter_s(offset, phase_psd, f_out, low=JITTER_LOW, high=JITTER_HIGH):
    """rms time jitter from the one-sided phase noise, integrated from low to high."""
    offset = np.asarray(offset, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise ValueError(f"the offsets {offset[0]:g} to {offset[-1]:g} Hz do not span {low:g} to {high:g} Hz")
    inside = (offset >= low * (1 - 1e-9)) & (offset <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(phase_psd[inside], offset[inside])) / (TWO_PI * f_out))


def check_sources(sources):
    """Every source names a known kind and category and carries the numbers its kind needs."""
    if not sources:
        raise ValueError("no noise sources")
    needs = {"ring_phase": ("white",), "reference_time": ("white_s2",),
             "frequency": ("frequency_hz", "psd"), "pump_current": ("frequency_hz", "psd"),
             "tune_voltage": ("frequency_hz", "psd")}
    for name, source in sources.items():
        if source.get("kind") not in KINDS:
            raise ValueError(f"noise source {name}: unknown kind {source.get('kind')!r}")
        if source.get("category") not in CATEGORIES:
            raise ValueError(f"noise source {name}: unknown category {source.get('category')!r}")
        missing = [key for key in needs[source["kind"]] if key not in source]
        if missing:
            raise ValueError(f"noise source {name}: no {', '.join(missing)}")


def jitter_by_category(sources, offset, gain, ratio, icp, kvco, f_out, f_ref):
    """Integrated jitter (s rms) of each category and of all sources together, and the output spectra."""
    check_sources(sources)
    spectra = {name: output_phase_psd(source, offset, gain, ratio, icp, kvco, f_out, f_ref)
               for name, source in sources.items()}
    jitter = {}
    for category in CATEGORIES:
        total = sum((spectra[name] for name, source in sources.items() if source["category"] == category),
                    np.zeros_like(offset))
        jitter[category] = integrated_jitter_s(offset, total, f_out)
    jitter["total"] = integrated_jitter_s(offset, sum(spectra.values()), f_out)
    return jitter, spectra
