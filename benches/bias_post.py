"""Figures of the bias bench from its supply-ramp transient."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import MeasureError, load_columns, power_mw, print_figure

FAST_RAMP_END = 1e-6
FAST_SETTLED = 20e-6
SUPPLY_LOW_AT = 35e-6
SUPPLY_HIGH_AT = 55e-6
SLOW_RAMP_END = 1e-3
SLOW_SETTLED = 1.1e-3
SETTLE_SHARE = 0.02
SIGNALS = ("icp", "ivco", "preset")
COLUMNS = ("time", "vdd_fast", "ibias", *SIGNALS, *(f"{name}_slow" for name in SIGNALS), "rsense")
# The bench's res_high_po (1.41 by 36.69 um, the filter's R1) at tt and 27 C, from the bench's own run at tt.
RSENSE_TYPICAL = 8727.9


def value_at(t, v, when):
    # wrdata keeps 11 digits, so the last time may sit a rounding below the stop time
    if not t[0] <= when <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends at {t[-1] * 1e6:g} us, before {when * 1e6:g} us")
    return float(np.interp(when, t, v))


def settle_time(t, v, ramp_end, settled):
    """Time from ramp_end until v stays within SETTLE_SHARE of its value at settled."""
    final = value_at(t, v, settled)
    window = (t >= ramp_end) & (t <= settled)
    outside = np.abs(v[window] - final) > SETTLE_SHARE * abs(final)
    if not np.any(outside):
        return 0.0
    last = t[window][np.nonzero(outside)[0][-1]]
    return float(last - ramp_end)


def startup_time(data):
    """Worst settling time over the signals and the two ramps."""
    t = data["time"]
    times = []
    for name in SIGNALS:
        fast = value_at(t, data[name], FAST_SETTLED)
        slow = value_at(t, data[f"{name}_slow"], SLOW_SETTLED)
        # A copy left in the zero-current state is as steady as a started one, so each
        # slow-ramp signal must end where its fast-ramp twin does at the same supply.
        if abs(slow - fast) > SETTLE_SHARE * abs(fast):
            raise MeasureError(f"{name}_slow ends at {slow:.4g} against {fast:.4g} after the fast ramp: "
                               "the slow-ramp copy did not start")
        times.append(settle_time(t, data[name], FAST_RAMP_END, FAST_SETTLED))
        times.append(settle_time(t, data[f"{name}_slow"], SLOW_RAMP_END, SLOW_SETTLED))
    return max(times)


def referred_current(current, resistance):
    """The current as it would be with the corner's res_high_po at its typical value.

    The pump's current is a reference voltage over a res_high_po, so this holds while
    the reference does, whatever the resistor corner and temperature.
    """
    if not resistance > 0:
        raise MeasureError(f"the sense resistor reads {resistance:g} ohm")
    return current * resistance / RSENSE_TYPICAL


def figures(data):
    t = data["time"]
    startup = startup_time(data)
    icp = value_at(t, data["icp"], FAST_SETTLED)
    resistance = value_at(t, data["rsense"], FAST_SETTLED)

    # settled values at the corner's supply
    window = (t >= FAST_SETTLED - 5e-6) & (t <= FAST_SETTLED)
    vdd = float(np.mean(data["vdd_fast"][window]))
    return {
        "ibias_cp_ua": 1e6 * icp,
        "ibias_cp_referred_ua": 1e6 * referred_current(icp, resistance),
        "rsense_kohm": resistance / 1e3,
        "ibias_vco_ua": 1e6 * value_at(t, data["ivco"], FAST_SETTLED),
        "vpreset_v": value_at(t, data["preset"], FAST_SETTLED),
        "startup_us": 1e6 * startup,
        "bias_power_mw": power_mw(t[window], data["ibias"][window], vdd),
        # ends of the supply range
        "ibias_cp_ua_at_low": 1e6 * value_at(t, data["icp"], SUPPLY_LOW_AT),
        "ibias_cp_ua_at_high": 1e6 * value_at(t, data["icp"], SUPPLY_HIGH_AT),
        "vpreset_v_at_low": value_at(t, data["preset"], SUPPLY_LOW_AT),
        "vpreset_v_at_high": value_at(t, data["preset"], SUPPLY_HIGH_AT),
    }


def main():
    data = load_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "bias_tran.txt", COLUMNS)
    for name, value in figures(data).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        sys.exit(1)
