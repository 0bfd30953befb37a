"""Continuous-time loop: open-loop gain, unity-gain frequency and phase margin."""

import numpy as np
from scipy import interpolate, optimize, signal

TWO_PI = 2 * np.pi
SEARCH_LOW = 1e4
SEARCH_HIGH = 1e8
PRESET_VTUNE = 0.85
BAND_RETRIES = 2


def search_band(preset_hz, target_hz):
    """The band whose frequency at the preset vtune is nearest the target, the slower on a tie."""
    bands = sorted(preset_hz)
    distance = np.abs(np.array([preset_hz[band] for band in bands]) - target_hz)
    return bands[int(np.flatnonzero(distance == distance.min())[0])]


def lock_point(band_curves, target_hz, preset_vtune=PRESET_VTUNE, retries=BAND_RETRIES):
    """Band, lock voltage and ring gain for a target frequency, by the band search's rule.

    The band is the one whose frequency at the preset vtune is nearest the target (the
    slower on a tie). If its curve can't reach the target, the band steps toward it, as
    the sequencer's retries do. A monotone cubic through the band's points gives the lock
    voltage and the gain there, because the curves bend most at low vtune.
    """
    band = search_band({band: float(np.interp(preset_vtune, *map(np.asarray, curve)))
                        for band, curve in band_curves.items()}, target_hz)
    for _ in range(retries + 1):
        vtune, frequency = (np.asarray(values, dtype=float) for values in band_curves[band])
        if np.any(np.diff(frequency) <= 0):
            raise ValueError(f"band {band}: frequency does not rise with vtune")
        if frequency[0] <= target_hz <= frequency[-1]:
            curve = interpolate.PchipInterpolator(vtune, frequency)
            at = optimize.brentq(lambda v: curve(v) - target_hz, vtune[0], vtune[-1], xtol=1e-6)
            return band, float(at), float(curve.derivative()(at))
        band += 1 if target_hz > frequency[-1] else -1
        if band not in band_curves:
            break
    raise ValueError(f"no band within {retries} steps of the search's choice reaches {target_hz / 1e9:.4f} GHz")


class Transimpedance:
    """The filter's measured transimpedance, pump current at vctrl to voltage at vtune.

    Between the measured frequencies the magnitude is interpolated in log-log and the
    unwrapped phase in log frequency.
    """

    def __init__(self, frequency_hz, ohm):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        ohm = np.asarray(ohm, dtype=complex)
        if frequency_hz.ndim != 1 or frequency_hz.size < 2 or ohm.shape != frequency_hz.shape:
            raise ValueError("transimpedance: need matching frequency and value arrays of two points or more")
        if not np.all(np.isfinite(frequency_hz)) or not np.all(np.isfinite(ohm)):
            raise ValueError("transimpedance: a value is not a number")
        if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0:
            raise ValueError("transimpedance: frequencies must be positive and rising")
        if np.any(ohm == 0):
            raise ValueError("transimpedance: a zero value")
        self.frequency_hz = frequency_hz
        self.ohm = ohm
        self._log_f = np.log(frequency_hz)
        self._log_magnitude = np.log(np.abs(ohm))
        self._phase = np.unwrap(np.angle(ohm))

    def __call__(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if np.any(frequency_hz < self.frequency_hz[0]) or np.any(frequency_hz > self.frequency_hz[-1]):
            raise ValueError(f"transimpedance: asked outside the measured {self.frequency_hz[0]:g} "
                             f"to {self.frequency_hz[-1]:g} Hz")
        log_f = np.log(frequency_hz)
        magnitude = np.exp(np.interp(log_f, self._log_f, self._log_magnitude))
        return magnitude * np.exp(1j * np.interp(log_f, self._log_f, self._phase))


def ladder(r1, c1, c2, r3=0.0, c3=0.0):
    """Transimpedance of the drawn filter: R1 + C1 in parallel with C2, then R3 into C3."""
    def transimpedance(frequency_hz):
        s = 1j * TWO_PI * np.asarray(frequency_hz, dtype=float)
        admittance = s * c2 + s * c1 / (1 + s * r1 * c1)
        if c3 > 0:
            admittance = admittance + s * c3 / (1 + s * r3 * c3)
            return 1 / admittance / (1 + s * r3 * c3)
        return 1 / admittance
    return transimpedance


def open_loop_gain(frequency_hz, icp, kvco, ratio, transimpedance, f_ref):
    """G(f) = Icp Z(f) Kvco / (N s), s = 2 pi j f, with the detector's sampling delay of half a reference period.

    Kvco is in Hz/V, so the detector's 1/(2 pi) and the ring's 2 pi cancel.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = 1j * TWO_PI * frequency_hz
    return icp * transimpedance(frequency_hz) * kvco / (ratio * s) * np.exp(-s / (2 * f_ref))


def unity_gain(gain, low=SEARCH_LOW, high=SEARCH_HIGH, points=400):
    """The single frequency between low and high where |gain(f)| crosses 1, going down."""
    grid = np.geomspace(low, high, points)
    log_magnitude = np.log(np.abs(gain(grid)))
    crossings = np.nonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))[0]
    rising = np.nonzero((log_magnitude[:-1] <= 0) & (log_magnitude[1:] > 0))[0]
    if crossings.size != 1 or rising.size:
        raise ValueError(f"|G| crosses 1 going down {crossings.size} times and going up {rising.size} times "
                         f"between {low:g} and {high:g} Hz")
    index = crossings[0]
    return optimize.brentq(lambda f: np.log(np.abs(gain(f))), grid[index], grid[index + 1], xtol=1e-3, rtol=1e-9)


def phase_margin_deg(gain, crossover):
    """180 degrees plus the phase of G at the crossover, the phase unwrapped from far below it."""
    grid = np.geomspace(crossover / 100, crossover, 2000)
    phase = np.unwrap(np.angle(gain(grid)))
    # A type-II loop starts at -180 degrees, so the unwrapped phase is taken from there.
    phase -= TWO_PI * np.round((phase[0] + np.pi) / TWO_PI)
    return float(180 + np.degrees(phase[-1]))


def loop_figures(icp, kvco, ratio, transimpedance, f_ref):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop at one ratio."""
    def gain(f):
        return open_loop_gain(f, icp, kvco, ratio, transimpedance, f_ref)
    crossover = unity_gain(gain)
    return crossover, phase_margin_deg(gain, crossover)


def second_order_closed_forms(icp, kvco, ratio, r1, c1):
    """Natural frequency (rad/s), damping, unity-gain frequency (Hz) and margin (deg) of R1 + C1 alone."""
    omega_n = np.sqrt(icp * kvco / (ratio * c1))
    zeta = r1 * c1 * omega_n / 2
    omega_c = omega_n * np.sqrt(2 * zeta**2 + np.sqrt(4 * zeta**4 + 1))
    return omega_n, zeta, omega_c / TWO_PI, float(np.degrees(np.arctan(omega_c * r1 * c1)))


def closed_loop_system(icp, kvco, ratio, r1, c1, c2=0.0, r3=0.0, c3=0.0):
    """Output phase over N times reference phase, as a rational function (no sampling delay)."""
    gain = icp * kvco / ratio
    if c2 == 0 and c3 == 0:
        numerator = np.array([r1 * c1, 1.0])
        denominator = np.array([c1, 0.0])
    else:
        numerator, denominator = _ladder_polynomials(r1, c1, c2, r3, c3)
    # G(s) = gain Z(s) / s, with Z = numerator / denominator
    open_numerator = gain * numerator
    open_denominator = np.polymul(denominator, [1.0, 0.0])
    closed_denominator = np.polyadd(open_denominator, open_numerator)
    return signal.TransferFunction(open_numerator, closed_denominator)


def _ladder_polynomials(r1, c1, c2, r3, c3):
    """Numerator and denominator of the ladder's transimpedance in s."""
    branch1 = (np.array([c1, 0.0]), np.array([r1 * c1, 1.0]))
    branch2 = (np.array([c2, 0.0]), np.array([1.0]))
    branches = [branch1, branch2]
    if c3 > 0:
        branches.append((np.array([c3, 0.0]), np.array([r3 * c3, 1.0])))
    numerator, denominator = np.array([0.0]), np.array([1.0])
    for top, bottom in branches:
        numerator = np.polyadd(np.polymul(numerator, bottom), np.polymul(top, denominator))
        denominator = np.polymul(denominator, bottom)
    # Z = 1 / admittance, times 1 / (1 + s R3 C3) to vtune
    output = np.array([1.0]) if c3 == 0 else np.array([r3 * c3, 1.0])
    return denominator, np.polymul(numerator, output)


def phase_step_error(times, icp, kvco, ratio, r1, c1, c2=0.0, r3=0.0, c3=0.0):
    """Detector error after a unit reference phase step: 1 minus the closed loop's step response."""
    system = closed_loop_system(icp, kvco, ratio, r1, c1, c2, r3, c3)
    _, response = signal.step(system, T=np.asarray(times, dtype=float))
    return 1 - response
