"""Parameter sets at tt: the generated characterisation and the first-cut set typed in by hand."""

import json
import math
from pathlib import Path

import numpy as np

from model.parameters import Parameters

CHARACTERISATION = Path(__file__).with_name("tt_parameters.json")

# The plant's bbpd jitter is the specification's jitter limit, whatever the model bench's estimate.
# Calibration must hold at any jitter the design is allowed, and a quieter estimate would judge the
# logic more gently than that.
JITTER_LIMIT_S = 15e-12


def characterisation(path=CHARACTERISATION):
    """The generated document: what made it, and the parameters."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror} (make characterise writes it)") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict) \
            or not str(document.get("generated_by", "")).startswith("benches/tables.py"):
        raise ValueError(f"{path}: not a characterisation written by benches/tables.py")
    return document


def characterised(jitter=None, path=CHARACTERISATION):
    """The plant's parameters. jitter "estimate" keeps the model bench's bbpd jitter whole, and a
    number in seconds replaces it."""
    try:
        parameters = Parameters.from_json(json.dumps(characterisation(path)["parameters"]))
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: parameters unreadable ({error!r})") from error
    if jitter == "estimate":
        return parameters
    if jitter is None:
        parameters.bbpd_jitter_s = JITTER_LIMIT_S
    else:
        jitter = float(jitter)
        if not math.isfinite(jitter) or jitter < 0:
            raise ValueError(f"bbpd jitter {jitter} s is not a jitter")
        parameters.bbpd_jitter_s = jitter
    return parameters


# First-cut set, for the model's unit tests, which pair it with the test tables in
# tests/cases/rawtide_tables.svh. It describes the first DTC and ring, not the present ones. Unless a
# line says otherwise, each number is a schematic figure at tt from the CI run of 2026-12-20 on
# commit c5f4e3b, as the README and the Closed loop notes give it. No osc table was committed then,
# so the ring's curves are rebuilt from the README's tuning range (see ring_curves).

F_REF = 50e6

# ring: 0.553 GHz for band 0 at 0.4 V and 1.420 GHz for band 15 at 1.3 V (osc bench), equal band
# steps of 5.9 % (5.8 to 6.0 % measured), a gain of 8.66 %/V of frequency, and band 8 through
# 912.5 MHz at 0.808 V (the loop bench's preset). The rebuilt curves end 0.6 % above 1.420 GHz.
BAND_STEP = 1.059
GAIN_PER_VOLT = 0.0866
BAND_8_LOCK = (0.808, 912.5e6)
VTUNE_POINTS = (0.4, 0.625, 0.85, 1.075, 1.3)

# DTC: 1468 ps over codes 0 to 127 at coarse 2 with an INL of 2.2 ps, four settings spanning a
# ratio of 1.97 (DTC failure note on the range spread), higher coarse longer. The 0.6 ns at code 0
# is an estimate: about 0.5 ns from the fixed ramp load (DTC failure note on the sharpener's bow)
# and the inverters.
DTC_RANGE_CORNER_2 = 1468e-12
DTC_SETTING_RATIO = 1.97 ** (1 / 3)
DTC_CODE_ZERO = 0.6e-9
DTC_INL = 2.2e-12


def ring_curves():
    vtune_lock, f_lock = BAND_8_LOCK
    centre_8 = f_lock / (1 + GAIN_PER_VOLT * (vtune_lock - 0.85))
    curves = {}
    for band in range(16):
        centre = centre_8 * BAND_STEP ** (band - 8)
        voltages = np.array(VTUNE_POINTS)
        curves[band] = (voltages, centre * (1 + GAIN_PER_VOLT * (voltages - 0.85)))
    return curves


def dtc_delays():
    codes = np.arange(128)
    share = codes / 127
    bow = DTC_INL * 4 * share * (1 - share)
    table = np.empty((4, 128))
    for coarse in range(4):
        span = DTC_RANGE_CORNER_2 * DTC_SETTING_RATIO ** (coarse - 2)
        table[coarse] = DTC_CODE_ZERO + span * share + bow
    return table


def ladder_response(r1, c1, c2, r3, c3):
    """vctrl current to vtune voltage of the drawn ladder, in place of the lpf bench's measured one."""
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    output_branch = r3 + 1 / (s * c3)
    shunt = 1 / (s * c2) * output_branch / (1 / (s * c2) + output_branch)
    zero_branch = r1 + 1 / (s * c1)
    vctrl = zero_branch * shunt / (zero_branch + shunt)
    transimpedance = vctrl / (s * c3 * output_branch)
    return dict(frequency_hz=frequency.tolist(), real_ohm=transimpedance.real.tolist(),
                imag_ohm=transimpedance.imag.tolist())


def parameters():
    return Parameters(
        corner="tt",
        vdd=1.8,
        temp=27.0,
        f_ref_hz=F_REF,
        band_curves=ring_curves(),
        # div_out follows the ring edge by about 330 ps (divider failure note on ratio latency)
        divider_delay_s=330e-12,
        dtc_delay_s=dtc_delays(),
        # detector failure note on the reset spread: 313 ps at tt
        pfd_reset_s=313e-12,
        # Icp of 100 uA with the 0.24 % mismatch after trim; its sign is not printed, up is taken high
        icp_up_a=100.12e-6,
        icp_dn_a=99.88e-6,
        # the preset switch's leakage into vctrl, 2 pA (loop filter failure note on leakage)
        pump_leak_a=2e-12,
        # loop filter failure note on the third pole; C3 carries the ring's 0.33 pF input
        r1_ohm=14.0e3,
        c1_f=61.9e-12,
        c2_f=2.07e-12,
        r3_ohm=10.0e3,
        c3_f=1.33e-12,
        vpreset_v=0.85,
        # bbpd offset 0.02 ps (bang-bang detector failure note). The trim is not drawn yet, so its
        # step is the plan's 1 ps (seven bits for +-60 ps), and no bench gives a jitter: taken as 0.
        bbpd_offset_s=0.02e-12,
        bbtrim_step_s=1.0e-12,
        bbtrim_zero_code=64,
        bbpd_jitter_s=0.0,
        # the project row bias_startup's limit of 2 us, the sequencer's BIAS time
        bias_startup_s=2e-6,
        filter_response=ladder_response(14.0e3, 61.9e-12, 2.07e-12, 10.0e3, 1.33e-12),
        # the pump's mismatch over its current times the reset pulse, divider early
        static_phase_error_s=-(100.12e-6 - 99.88e-6) / 100e-6 * 313e-12,
    )
