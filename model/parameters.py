"""Loop parameters at one corner, as the block benches measured them."""

import dataclasses
import json
import math
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    f_ref_hz: float

    # ring: band -> (vtune points in V, frequency in Hz), vtune ascending
    band_curves: dict

    # divider: ring edge to div_out edge
    divider_delay_s: float

    # DTC: delay from ref_buf to ref_dtc, [coarse][code], 4 x 128
    dtc_delay_s: np.ndarray

    # detector and pump
    pfd_reset_s: float
    icp_up_a: float
    icp_dn_a: float
    pump_leak_a: float

    # filter: vctrl to vtune, R1 + C1 in parallel with C2, then R3 into C3
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    vpreset_v: float

    # bbpd: input offset (positive when it calls a divider edge early that is on time),
    # delay trim step and its zero-offset code, and random jitter at its input
    bbpd_offset_s: float
    bbtrim_step_s: float
    bbtrim_zero_code: int
    bbpd_jitter_s: float

    # start-up
    bias_startup_s: float

    # filter as measured: vctrl current to vtune voltage, ring on vtune
    # {"frequency_hz": [...], "real_ohm": [...], "imag_ohm": [...]}
    filter_response: dict

    # mean detector error in lock from the pump's net charge a cycle (negative: divider early)
    static_phase_error_s: float

    # noise sources of the continuous-time model, by name (see model/noise.py for the kinds)
    noise: dict = field(default_factory=dict)

    def curve(self, band):
        vtune, freq = self.band_curves[band]
        return np.asarray(vtune, dtype=float), np.asarray(freq, dtype=float)

    def ring_hz(self, band, vtune):
        voltages, freqs = self.curve(band)
        return float(np.interp(vtune, voltages, freqs))

    def kvco_hz_per_v(self, band, vtune):
        voltages, freqs = self.curve(band)
        gains = np.gradient(freqs, voltages)
        return float(np.interp(vtune, voltages, gains))

    def to_json(self):
        data = dataclasses.asdict(self)
        data["band_curves"] = {str(band): [list(map(float, v)), list(map(float, f))]
                               for band, (v, f) in self.band_curves.items()}
        data["dtc_delay_s"] = np.asarray(self.dtc_delay_s, dtype=float).tolist()
        return json.dumps(data, indent=1)

    def check(self):
        """Fails on a parameter that no block run can have given."""
        positive = ("f_ref_hz", "vdd", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f",
                    "pfd_reset_s", "divider_delay_s", "vpreset_v", "bias_startup_s")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"parameters: {name} = {value!r}, not a positive number")
        for name in ("temp", "pump_leak_a", "bbpd_offset_s", "static_phase_error_s", "bbpd_jitter_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameters: {name} = {value!r}, not a number")
        if not self.band_curves:
            raise ValueError("parameters: no band curves")
        for band, (vtune, freq) in self.band_curves.items():
            vtune, freq = np.asarray(vtune, dtype=float), np.asarray(freq, dtype=float)
            if vtune.shape != freq.shape or vtune.size < 2 or np.any(np.diff(vtune) <= 0) or np.any(freq <= 0):
                raise ValueError(f"parameters: band {band} curve needs two or more points, vtune rising")
        delays = np.asarray(self.dtc_delay_s, dtype=float)
        if delays.shape != (4, 128) or not np.all(np.isfinite(delays)) or np.any(delays[:, -1] <= delays[:, 0]):
            raise ValueError("parameters: dtc_delay_s must be 4 x 128 finite delays, longer at code 127 than at 0")
        response = self.filter_response
        try:
            arrays = [np.asarray(response[key], dtype=float) for key in ("frequency_hz", "real_ohm", "imag_ohm")]
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"parameters: filter_response unreadable ({error})") from None
        if len({array.shape for array in arrays}) != 1 or arrays[0].size < 2 or not all(
                np.all(np.isfinite(array)) for array in arrays):
            raise ValueError("parameters: filter_response needs equal arrays of finite numbers")

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["band_curves"] = {int(band): (np.array(v), np.array(f)) for band, (v, f) in data["band_curves"].items()}
        data["dtc_delay_s"] = np.array(data["dtc_delay_s"], dtype=float)
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names
        missing = names - set(data) - {"noise"}
        if unknown or missing:
            raise ValueError(f"parameters: unknown {sorted(unknown)}, missing {sorted(missing)}")
        parameters = cls(**data)
        parameters.check()
        return parameters
