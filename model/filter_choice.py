"""Loop filter values chosen from the loop gains the model bench measured at each corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from model import continuous
from model.parameters import Parameters

RATIOS = (16.0, 18.25, 20.0)
BANDWIDTH_TARGET = 1e6
# 2.5 % of room inside the specification's 0.75 to 1.33 MHz for what the ideal ladder leaves out
BANDWIDTH_LOW, BANDWIDTH_HIGH = 0.77e6, 1.3e6
# the ring's input on vtune, beside C3 (the redesigned ring's V-to-I, from its ac runs)
RING_INPUT = 0.3e-12
# C3 at least this, so the third pole moves little with the ring's input
C3_LEAST = 0.5e-12

# The kit's typical models: res_high_po 1.41 um wide is 221 ohm of head and 325 ohm a square
# over 1.409 um and the length plus 0.247 um; a MIM is 2 fF/um2 over each side plus 0.15 um.
C1_UNIT = 2e-15 * 30.15**2
RESISTOR_HEAD = 221.0
RESISTOR_PER_UM = 325.0 / 1.409
RESISTOR_LENGTH_OFFSET = 0.247
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15


def flat(frequency_hz):
    return np.ones_like(np.asarray(frequency_hz, dtype=float))


def read_vtoi(path):
    """The V-to-I's normalized transfer that the model bench wrote beside a parameter set."""
    try:
        data = json.loads(Path(path).read_text())
        response = continuous.Transimpedance(data["frequency_hz"], np.asarray(data["real"])
                                             + 1j * np.asarray(data["imag"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no readable V-to-I transfer ({error})") from None
    return response


def cases(parameter_sets, reference, vtoi=None):
    """(Icp, Kvco, N, resistor scale, capacitor scale, V-to-I transfer) at each corner and ratio.

    The band and lock voltage follow the search's rule. The scales are the corner's fitted
    R1 and C1 over the values drawn when the parameters were measured. vtoi holds one
    transfer a parameter set, or none for a V-to-I without lag.
    """
    found = []
    for index, parameters in enumerate(parameter_sets):
        icp = (parameters.icp_up_a + parameters.icp_dn_a) / 2
        scales = (parameters.r1_ohm / reference[0], parameters.c1_f / reference[1])
        lag = flat if vtoi is None else vtoi[index]
        for ratio in RATIOS:
            _, _, kvco = continuous.lock_point(parameters.band_curves, ratio * parameters.f_ref_hz)
            found.append((icp, kvco, ratio, *scales, lag))
    return found


def figures(values, loop_cases, f_ref, ring_input=RING_INPUT):
    """Unity-gain frequencies and margins of the ideal ladder over the cases."""
    r1, c1, c2, r3, c3 = values
    results = []
    for icp, kvco, ratio, r_scale, c_scale, lag in loop_cases:
        ladder = continuous.ladder(r1 * r_scale, c1 * c_scale, c2 * c_scale, r3 * r_scale, c3 * c_scale + ring_input)

        def transimpedance(frequency_hz, ladder=ladder, lag=lag):
            return ladder(frequency_hz) * lag(frequency_hz)
        results.append(continuous.loop_figures(icp, kvco, ratio, transimpedance, f_ref))
    return np.array([bandwidth for bandwidth, _ in results]), np.array([margin for _, margin in results])


def attenuation(values, f_ref, ring_input=RING_INPUT):
    r1, c1, c2, r3, c3 = values
    return float(np.abs(continuous.ladder(r1, c1, c2, r3, c3 + ring_input)(f_ref)))


def choose(loop_cases, f_ref, reference, ring_input=RING_INPUT, c1_most=None, impedance_most=None,
           window=(BANDWIDTH_LOW, BANDWIDTH_HIGH)):
    """Values that give the most margin at the worst case with every bandwidth inside the window,
    C1 no larger than c1_most and |Z| at f_ref no larger than impedance_most.

    reference is (r1, c1, c2, r3, c3), today's values, which set both limits unless they are given.
    """
    limit = attenuation(reference, f_ref, ring_input) if impedance_most is None else impedance_most
    c1_limit = reference[1] if c1_most is None else c1_most

    def cost(log_values):
        values = np.exp(log_values)
        try:
            bandwidths, margins = figures(values, loop_cases, f_ref, ring_input)
        except ValueError:
            return 1e3
        penalty = 0.0
        penalty += 100 * np.sum(np.maximum(np.log(window[0] / bandwidths), 0))
        penalty += 100 * np.sum(np.maximum(np.log(bandwidths / window[1]), 0))
        penalty += 100 * max(np.log(attenuation(values, f_ref, ring_input) / limit), 0)
        penalty += 100 * max(np.log(values[1] / c1_limit), 0)
        return -margins.min() + 100 * penalty

    start = np.log(reference)
    bounds = [(value - np.log(3), value + np.log(3)) for value in start]
    bounds[4] = (max(bounds[4][0], np.log(C3_LEAST)), bounds[4][1])
    result = optimize.differential_evolution(cost, bounds, seed=1, tol=1e-6, maxiter=200, polish=True)
    return tuple(np.exp(result.x))


def drawn(values):
    """The values as the schematic draws them: whole 30 um C1 units, C2 as two 30 um wide
    halves, resistors 1.41 um wide and a square C3."""
    r1, c1, c2, r3, c3 = values

    def length(resistance):
        return round((resistance - RESISTOR_HEAD) / RESISTOR_PER_UM - RESISTOR_LENGTH_OFFSET, 2)

    return dict(
        r1_length_um=length(r1),
        c1_units=int(round(c1 / C1_UNIT)),
        c2_half_length_um=round(c2 / 2 / (MIM_DENSITY * (30 + MIM_GROWTH)) - MIM_GROWTH, 2),
        r3_length_um=length(r3),
        c3_side_um=round(float(np.sqrt(c3 / MIM_DENSITY)) - MIM_GROWTH, 2),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", type=Path, help="parameters.json of the model bench, one a corner")
    parser.add_argument("--reference", nargs=5, type=float, required=True, metavar=("R1", "C1", "C2", "R3", "C3"),
                        help="today's drawn values, ohm and farad")
    parser.add_argument("--ring-input", type=float, default=RING_INPUT, help="the ring's input on vtune, farad")
    parser.add_argument("--c1-most", type=float, help="largest C1, farad (default today's)")
    parser.add_argument("--impedance-most", type=float,
                        help="largest |Z| at the reference frequency, ohm (default today's)")
    parser.add_argument("--bandwidth", nargs=2, type=float, default=(BANDWIDTH_LOW, BANDWIDTH_HIGH),
                        metavar=("LOW", "HIGH"), help="window for every corner's bandwidth, Hz")
    arguments = parser.parse_args(argv)
    parameter_sets = [Parameters.from_json(path.read_text()) for path in arguments.parameters]
    vtoi = [read_vtoi(path.parent / "vtoi.json") for path in arguments.parameters]
    f_ref = parameter_sets[0].f_ref_hz
    reference = tuple(arguments.reference)
    loop_cases = cases(parameter_sets, reference, vtoi)

    for name, values in (("today", reference), ("chosen", choose(loop_cases, f_ref, reference, arguments.ring_input,
                                                           arguments.c1_most, arguments.impedance_most,
                                                           tuple(arguments.bandwidth)))):
        bandwidths, margins = figures(values, loop_cases, f_ref, arguments.ring_input)
        print(f"{name}: R1 {values[0] / 1e3:.2f} kOhm, C1 {values[1] * 1e12:.2f} pF, C2 {values[2] * 1e12:.3f} pF, "
              f"R3 {values[3] / 1e3:.2f} kOhm, C3 {values[4] * 1e12:.3f} pF; bandwidth {bandwidths.min() / 1e6:.3f} "
              f"to {bandwidths.max() / 1e6:.3f} MHz, least margin {margins.min():.1f} deg, "
              f"|Z| at {f_ref / 1e6:g} MHz {attenuation(values, f_ref, arguments.ring_input):.0f} ohm")
        if name == "chosen":
            print(f"drawn: {drawn(values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
