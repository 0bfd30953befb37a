"""Discrete-time analog path: reference, DTC, detector, pump, filter, ring and divider, edge to edge."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

REF_RISE = "ref_rise"
REF_FALL = "ref_fall"
DIV_RISE = "div_rise"
DIV_FALL = "div_fall"

# div_out stays high for this many ring cycles, as the divider's last cell does
DIVIDER_HIGH_CYCLES = 8

# The pump's sources leave saturation this close to a rail. Checked at each event only, which is
# enough to keep a loop that cannot reach its word from winding vctrl past the supply.
PUMP_HEADROOM_V = 0.2

# Longest step without an event, so that a ring left running with the reference stopped still counts.
HORIZON_S = 20e-9

NEWTON_TOLERANCE = 1e-18
NEWTON_LIMIT = 40


@dataclass
class Event:
    kind: str
    time: float


class Reference:
    """50 MHz reference that a case can step in phase, give a new period, stop and restart."""

    def __init__(self, period, first_edge):
        self.period = period
        self.next_rise = first_edge
        self.last_rise = None
        self.pending_fall = None

    def rise(self, time):
        self.last_rise = time
        self.pending_fall = time + self.period / 2
        self.next_rise = time + self.period

    def phase_step(self, delay):
        """Move every later edge by delay (positive is later)."""
        if self.next_rise is not None:
            self.next_rise += delay

    def change_period(self, period):
        self.period = period
        if self.next_rise is not None and self.last_rise is not None:
            self.next_rise = self.last_rise + period

    def stop(self):
        self.next_rise = None

    def restart(self, time):
        self.next_rise = time


class Filter:
    """Pump current into vctrl: R1 + C1 and C2 to ground, then R3 into C3 at vtune.

    State x = (v1 on C1, vctrl, vtune). Free, it is solved in the modes of C^-1 G, which are real
    because the network is passive; under hold, vctrl sits at vpreset and C1 and C3 relax to it.
    """

    def __init__(self, parameters):
        self.r1, self.c1, self.c2 = parameters.r1_ohm, parameters.c1_f, parameters.c2_f
        self.r3, self.c3 = parameters.r3_ohm, parameters.c3_f
        self.vpreset = parameters.vpreset_v
        for name in ("r1", "c1", "c2", "r3", "c3"):
            if not getattr(self, name) > 0:
                raise ValueError(f"filter: {name} must be positive")
        g1, g3 = 1 / self.r1, 1 / self.r3
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        root = np.sqrt([self.c1, self.c2, self.c3])
        symmetric = conductance / np.outer(root, root)
        rates, vectors = np.linalg.eigh(symmetric)
        self.poles = [float(-rate) for rate in rates]
        modes = vectors / root[:, None]
        inverse = vectors.T * root[None, :]
        self.modes = modes.tolist()
        self.inverse = inverse.tolist()
        self.drive = (inverse[:, 1] / self.c2).tolist()
        self.tau1 = self.r1 * self.c1
        self.tau3 = self.r3 * self.c3

    def propagate(self, state, current, dt, hold):
        """State after dt with a constant current into vctrl, and the integral of vtune over dt."""
        if hold:
            vp = self.vpreset
            e1 = math.exp(-dt / self.tau1)
            e3 = math.exp(-dt / self.tau3)
            v3 = vp + (state[2] - vp) * e3
            integral = vp * dt + (state[2] - vp) * self.tau3 * -math.expm1(-dt / self.tau3)
            return [vp + (state[0] - vp) * e1, vp, v3], integral
        inverse, modes = self.inverse, self.modes
        new_modal = []
        integral_modal = []
        for index, pole in enumerate(self.poles):
            row = inverse[index]
            z = row[0] * state[0] + row[1] * state[1] + row[2] * state[2]
            w = self.drive[index] * current
            x = pole * dt
            if abs(x) < 1e-3:
                phi1 = dt * (1 + x / 2 + x * x / 6 + x * x * x / 24)
                phi2 = dt * dt * (0.5 + x / 6 + x * x / 24 + x * x * x / 120)
            else:
                growth = math.expm1(x)
                phi1 = growth / pole
                phi2 = (growth - x) / (pole * pole)
            new_modal.append((1 + pole * phi1) * z + phi1 * w)
            integral_modal.append(phi1 * z + phi2 * w)
        result = [sum(modes[row][index] * new_modal[index] for index in range(3)) for row in range(3)]
        integral = sum(modes[2][index] * integral_modal[index] for index in range(3))
        return result, integral


class Ring:
    """Frequency of each band against vtune, straight between the table's points and beyond its ends."""

    def __init__(self, parameters):
        self.curves = {}
        for band in range(16):
            if band not in parameters.band_curves:
                raise ValueError(f"ring: no curve for band {band}")
            voltages, freqs = parameters.curve(band)
            if voltages.size < 2 or np.any(np.diff(voltages) <= 0) or np.any(freqs <= 0):
                raise ValueError(f"ring: band {band} needs two or more points, vtune ascending, frequency positive")
            self.curves[band] = (voltages.tolist(), freqs.tolist())

    def frequency(self, band, vtune):
        voltages, freqs = self.curves[band]
        index = min(max(bisect.bisect_right(voltages, vtune) - 1, 0), len(voltages) - 2)
        slope = (freqs[index + 1] - freqs[index]) / (voltages[index + 1] - voltages[index])
        return freqs[index] + slope * (vtune - voltages[index])


class Plant:
    """The loop's analog path, stepped from one logic-visible edge to the next.

    advance() runs the internal events (ref_dtc, the bbpd's sampling instant, the detector's reset,
    ring crossings) and returns the next edge the logic sees. After each such edge the caller hands
    the logic's outputs to drive(), which take effect at that instant.
    """

    def __init__(self, parameters, seed=1, vtune=None):
        self.parameters = parameters
        self.filter = Filter(parameters)
        self.ring = Ring(parameters)
        self.random = np.random.default_rng(seed)
        period = 1 / parameters.f_ref_hz
        self.reference = Reference(period, period / 4)

        start = parameters.vpreset_v if vtune is None else vtune
        self.state = [start, start, start]
        self.time = 0.0
        self.phase = 0.0
        self.bias_up = parameters.bias_startup_s <= 0
        self.bias_time = parameters.bias_startup_s

        self.dtc_delay = np.asarray(parameters.dtc_delay_s, dtype=float)
        if self.dtc_delay.shape != (4, 128):
            raise ValueError(f"dtc_delay_s must be 4 x 128, not {self.dtc_delay.shape}")
        self.dtc_gain_scale = 1.0

        # logic outputs
        self.p = 0
        self.code = 0
        self.coarse = 0
        self.bbtrim = parameters.bbtrim_zero_code
        self.band = 0
        self.pump_enable = 0
        self.hold = 1
        self.ring_bypass = 1

        # divider
        self.divider_target = None
        self.divider_count = 0
        self.div_out = 0
        self.div_rise_at = None
        self.div_fall_at = None
        self.crossing_count = None

        # detector and bbpd
        self.up = 0
        self.dn = 0
        self.up_time = None
        self.dn_time = None
        self.pfd_reset_at = None
        self.ref_dtc_at = None
        self.sample_at = None
        self.bbpd_latch = 0
        self.bb_early = 0

        # records
        self.div_times = []
        self.div_counts = []
        self.div_vtune = []
        self.ref_times = []
        self.detector_times = []
        self.detector_errors = []

    # logic side

    def drive(self, outputs):
        """Outputs of the logic just after the last edge: p, code, coarse, bbtrim, band, pump_enable, hold
        and ring_bypass.

        The band curves are the ring's with its fixed share settled, which the gate filter's bypass
        gives from the bias's start and the filter holds once the bypass opens. A bypass that opens
        before the bias is up would leave the filter short of that, so the plant refuses it.
        """
        bypass = int(outputs.get("ring_bypass", self.ring_bypass))
        if self.ring_bypass and not bypass and not self.bias_up:
            raise RuntimeError(f"plant: the ring's bypass opened at {self.time * 1e6:.2f} us, before the bias was up")
        self.ring_bypass = bypass
        self.code = int(outputs["code"])
        self.coarse = int(outputs["coarse"])
        self.bbtrim = int(outputs["bbtrim"])
        self.band = int(outputs["band"])
        self.pump_enable = int(outputs["pump_enable"])
        self.hold = int(outputs["hold"])
        self.p = int(outputs["p"])
        if self.divider_target is None and self.div_rise_at is None:
            self.divider_target = self.divider_count + 16 + self.p

    @property
    def vctrl(self):
        return self.state[1]

    @property
    def vtune(self):
        return self.state[2]

    def ring_frequency(self):
        return self.ring.frequency(self.band, self.state[2]) if self.bias_up else 0.0

    def dtc(self, coarse, code):
        delays = self.dtc_delay[coarse]
        return float(delays[0] + self.dtc_gain_scale * (delays[code] - delays[0]))

    # events

    def advance(self):
        while True:
            kind, when = self._next_scheduled()
            if not self._integrate_to(when):
                continue
            event = self._handle(kind)
            if event is not None:
                return event

    def _next_scheduled(self):
        candidates = (
            (REF_RISE, self.reference.next_rise),
            (DIV_RISE, self.div_rise_at),
            ("ref_dtc", self.ref_dtc_at),
            ("pfd_reset", self.pfd_reset_at),
            ("sample", self.sample_at),
            (REF_FALL, self.reference.pending_fall),
            (DIV_FALL, self.div_fall_at),
            ("bias", None if self.bias_up else self.bias_time),
            ("horizon", self.time + HORIZON_S if self.bias_up else None),
        )
        kind, when = None, math.inf
        for name, time in candidates:
            if time is not None and time < when:
                kind, when = name, time
        if kind is None:
            raise RuntimeError("plant: nothing left to happen (reference stopped and ring off)")
        return kind, when

    def _pump_current(self):
        parameters = self.parameters
        current = parameters.pump_leak_a
        if self.pump_enable and self.bias_up:
            vctrl = self.state[1]
            if self.up and vctrl < parameters.vdd - PUMP_HEADROOM_V:
                current += parameters.icp_up_a
            if self.dn and vctrl > PUMP_HEADROOM_V:
                current -= parameters.icp_dn_a
        return current

    def _integrate_to(self, end):
        """Advances to end, or stops early at a ring crossing (False) so that its divider edge is scheduled."""
        while end > self.time:
            dt = end - self.time
            current = self._pump_current()
            hold = bool(self.hold)
            state, integral = self.filter.propagate(self.state, current, dt, hold)
            if not self.bias_up:
                self.state, self.time = state, end
                return True
            band = self.band
            v0, v1 = self.state[2], state[2]
            f0 = self.ring.frequency(band, v0)
            slope = (self.ring.frequency(band, v1) - f0) / (v1 - v0) if abs(v1 - v0) > 1e-9 else \
                (self.ring.frequency(band, v0 + 1e-6) - f0) / 1e-6
            advance = f0 * dt + slope * (integral - v0 * dt)
            target = self.divider_target
            if target is None or self.phase + advance < target:
                self.state, self.time = state, end
                self.phase += advance
                return True
            crossing = self._solve_crossing(target - self.phase, f0, slope, v0, current, hold, dt)
            self.state, _ = self.filter.propagate(self.state, current, crossing, hold)
            self.time += crossing
            self.phase = target
            self.divider_count = target
            self.divider_target = None
            self.div_rise_at = self.time + self.parameters.divider_delay_s
            return False
        return True

    def _solve_crossing(self, needed, f0, slope, v0, current, hold, limit):
        guess = min(max(needed / f0, 0.0), limit)
        for _ in range(NEWTON_LIMIT):
            state, integral = self.filter.propagate(self.state, current, guess, hold)
            error = f0 * guess + slope * (integral - v0 * guess) - needed
            rate = f0 + slope * (state[2] - v0)
            step = error / rate
            guess = min(max(guess - step, 0.0), limit)
            if abs(step) < NEWTON_TOLERANCE:
                return guess
        raise RuntimeError("plant: ring crossing did not converge")

    def _handle(self, kind):
        parameters = self.parameters
        now = self.time
        if kind == REF_RISE:
            self.reference.rise(now)
            self.ref_times.append(now)
            self.ref_dtc_at = now + self.dtc(self.coarse, self.code)
            trim = (self.bbtrim - parameters.bbtrim_zero_code) * parameters.bbtrim_step_s
            jitter = parameters.bbpd_jitter_s * self.random.standard_normal() if parameters.bbpd_jitter_s else 0.0
            self.sample_at = max(self.ref_dtc_at + trim + parameters.bbpd_offset_s + jitter, now)
            return Event(REF_RISE, now)
        if kind == REF_FALL:
            self.reference.pending_fall = None
            self.bb_early = self.bbpd_latch
            return Event(REF_FALL, now)
        if kind == DIV_RISE:
            self.div_rise_at = None
            self.div_out = 1
            frequency = self.ring_frequency()
            self.div_fall_at = now + DIVIDER_HIGH_CYCLES / frequency
            self.div_times.append(now)
            self.div_counts.append(self.divider_count)
            self.div_vtune.append(self.state[2])
            self._detector_edge(up=False)
            return Event(DIV_RISE, now)
        if kind == DIV_FALL:
            self.div_fall_at = None
            self.div_out = 0
            return Event(DIV_FALL, now)
        if kind == "ref_dtc":
            self.ref_dtc_at = None
            self._detector_edge(up=True)
        elif kind == "sample":
            self.sample_at = None
            self.bbpd_latch = self.div_out
        elif kind == "pfd_reset":
            self.pfd_reset_at = None
            if self.up_time is not None and self.dn_time is not None:
                self.detector_times.append(self.up_time)
                self.detector_errors.append(self.dn_time - self.up_time)
            self.up = self.dn = 0
            self.up_time = self.dn_time = None
        elif kind == "bias":
            self.bias_up = True
        return None

    def _detector_edge(self, up):
        """Tri-state detector: an edge sets its side; both set start the reset, and edges meanwhile are lost."""
        if self.pfd_reset_at is not None:
            return
        if up:
            if self.up:
                return
            self.up, self.up_time = 1, self.time
        else:
            if self.dn:
                return
            self.dn, self.dn_time = 1, self.time
        if self.up and self.dn:
            self.pfd_reset_at = self.time + self.parameters.pfd_reset_s
