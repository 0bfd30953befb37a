"""Loop parameters at one corner, as the block benches measured them."""

import dataclasses
import json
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

    # noise, one-sided PSDs for the continuous-time model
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
        return cls(**data)
