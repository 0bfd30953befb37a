"""The plant against closed forms: filter, ring and divider, detector and pump, bbpd."""

import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm

from model.plant import DIV_RISE, REF_FALL, REF_RISE, Filter, Plant
from tests.cases.tt_parameters import parameters as tt_parameters


@pytest.fixture
def parameters():
    return tt_parameters()


def outputs(p=2, code=0, coarse=2, bbtrim=64, band=8, pump_enable=0, hold=1):
    return dict(p=p, code=code, coarse=coarse, bbtrim=bbtrim, band=band, pump_enable=pump_enable, hold=hold)


def state_space(parameters):
    r1, c1, c2, r3, c3 = (parameters.r1_ohm, parameters.c1_f, parameters.c2_f, parameters.r3_ohm, parameters.c3_f)
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                  [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                  [0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    b = np.array([0, 1 / c2, 0])
    return a, b


# filter

def test_filter_step_against_matrix_exponential(parameters):
    loop_filter = Filter(parameters)
    a, b = state_space(parameters)
    start = np.array([0.80, 0.83, 0.81])
    current = 100e-6
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b * current
    for dt in (1e-12, 300e-12, 20e-9, 3e-6):
        expected = expm(augmented * dt) @ np.append(start, 1.0)
        state, _ = loop_filter.propagate(list(start), current, dt, hold=False)
        assert np.allclose(state, expected[:3], rtol=0, atol=1e-9)


def test_filter_ramp_and_charge(parameters):
    """After the transient every node ramps at I / (C1 + C2 + C3), with I R1 C1 / C and I R3 C3 / C across the resistors."""
    loop_filter = Filter(parameters)
    current = 10e-6
    total = parameters.c1_f + parameters.c2_f + parameters.c3_f
    state, _ = loop_filter.propagate([0.85] * 3, current, 50e-6, hold=False)
    charge = parameters.c1_f * state[0] + parameters.c2_f * state[1] + parameters.c3_f * state[2]
    assert charge == pytest.approx(0.85 * total + current * 50e-6, rel=1e-9)
    assert state[1] - state[0] == pytest.approx(current * parameters.r1_ohm * parameters.c1_f / total, rel=1e-6)
    assert state[1] - state[2] == pytest.approx(current * parameters.r3_ohm * parameters.c3_f / total, rel=1e-6)
    later, _ = loop_filter.propagate(state, current, 1e-6, hold=False)
    assert later[2] - state[2] == pytest.approx(current * 1e-6 / total, rel=1e-6)


def test_filter_vtune_integral(parameters):
    loop_filter = Filter(parameters)
    start = [0.70, 1.20, 0.95]
    for hold in (False, True):
        _, integral = loop_filter.propagate(start, -100e-6, 40e-9, hold)
        expected, _ = quad(lambda t: loop_filter.propagate(start, -100e-6, t, hold)[0][2], 0, 40e-9,
                           epsabs=1e-22, epsrel=1e-12)
        assert integral == pytest.approx(expected, rel=1e-9)


def test_filter_hold(parameters):
    loop_filter = Filter(parameters)
    tau1 = parameters.r1_ohm * parameters.c1_f
    state, _ = loop_filter.propagate([0.5, 1.0, 1.2], 100e-6, tau1, hold=True)
    assert state[1] == parameters.vpreset_v
    assert state[0] == pytest.approx(0.85 + (0.5 - 0.85) / math.e, rel=1e-12)
    assert state[2] == pytest.approx(0.85, abs=1e-12)


@pytest.mark.parametrize("name", ["r1_ohm", "c2_f", "c3_f"])
def test_filter_rejects_bad_values(parameters, name):
    with pytest.raises(ValueError):
        Filter(dataclasses.replace(parameters, **{name: 0.0}))


# ring and divider

def divider_edges(plant, count, p_after=None, **settings):
    edges = []
    while len(edges) < count:
        event = plant.advance()
        if event.kind == DIV_RISE:
            edges.append(event.time)
            p = p_after(len(edges)) if p_after else 2
            plant.drive(outputs(p=p, **settings))
        else:
            plant.drive(outputs(p=plant.p, **settings))
    return np.array(edges)


def test_fixed_frequency_divider_period(parameters):
    plant = Plant(parameters)
    plant.drive(outputs())
    frequency = parameters.ring_hz(8, 0.85)
    edges = divider_edges(plant, 12)
    assert np.allclose(np.diff(edges[2:]), 18 / frequency, rtol=0, atol=1e-15)
    # the first count starts when the bias is up, and the edge follows the ring by the divider's delay
    assert edges[0] == pytest.approx(parameters.bias_startup_s + 18 / frequency + parameters.divider_delay_s, abs=1e-15)


def test_ring_bypass_opens_only_after_the_bias(parameters):
    """The band curves hold for a settled fixed share, so the bypass may open only once the bias is
    up; before that the plant refuses it, after it the ring runs on the same curve."""
    plant = Plant(parameters)
    plant.drive(outputs())
    with pytest.raises(RuntimeError, match="bypass"):
        plant.drive(dict(outputs(), ring_bypass=0))
    plant = Plant(parameters)
    plant.drive(dict(outputs(), ring_bypass=1))
    divider_edges(plant, 3)
    assert plant.bias_up
    plant.drive(dict(outputs(), ring_bypass=0))
    assert plant.ring_bypass == 0 and plant.ring_frequency() == pytest.approx(parameters.ring_hz(8, 0.85))


def test_ratio_latency_zero(parameters):
    """p set just after divider edge k governs the period that edge k opens."""
    plant = Plant(parameters)
    plant.drive(outputs())
    frequency = parameters.ring_hz(8, 0.85)
    edges = divider_edges(plant, 8, p_after=lambda index: {3: 0, 4: 4}.get(index, 2))
    periods = np.diff(edges) * frequency
    assert np.allclose(periods, [18, 18, 16, 20, 18, 18, 18], atol=1e-6)


def test_band_and_vtune_set_frequency(parameters):
    plant = Plant(dataclasses.replace(parameters, pump_leak_a=0.0), vtune=1.0)
    plant.drive(outputs(band=3, hold=0))
    edges = divider_edges(plant, 6, band=3, hold=0)
    assert np.diff(edges)[-1] == pytest.approx(18 / parameters.ring_hz(3, 1.0), rel=1e-9)


def test_ring_needs_every_band(parameters):
    curves = dict(parameters.band_curves)
    del curves[15]
    with pytest.raises(ValueError):
        Plant(dataclasses.replace(parameters, band_curves=curves))


def test_dtc_table_shape(parameters):
    with pytest.raises(ValueError):
        Plant(dataclasses.replace(parameters, dtc_delay_s=np.zeros((4, 127))))


# detector and pump

def test_detector_charge(parameters):
    """Each detector cycle puts Iup (t_reset - t_up) - Idn (t_reset - t_dn) into the filter, the reset
    coming the detector's reset delay after the later edge."""
    parameters = dataclasses.replace(parameters, pump_leak_a=0.0)
    plant = Plant(parameters)
    drive = outputs(hold=0, pump_enable=1, code=40)
    plant.drive(drive)
    capacitors = np.array([parameters.c1_f, parameters.c2_f, parameters.c3_f])
    mark = None
    while len(plant.detector_errors) < 40:
        completed = len(plant.detector_errors)
        plant.advance()
        plant.drive(dict(drive, p=2))
        if len(plant.detector_errors) > completed and not (plant.up or plant.dn):
            if mark is None and completed >= 4:
                mark = (capacitors @ plant.state, len(plant.detector_errors))
    expected = 0.0
    for up_time, error in zip(plant.detector_times[mark[1]:], plant.detector_errors[mark[1]:]):
        down_time = up_time + error
        reset_time = max(up_time, down_time) + parameters.pfd_reset_s
        expected += parameters.icp_up_a * (reset_time - up_time) - parameters.icp_dn_a * (reset_time - down_time)
    assert capacitors @ plant.state - mark[0] == pytest.approx(expected, rel=1e-9)
    assert abs(expected) > 1e-15


def test_pump_off_leaves_leakage(parameters):
    plant = Plant(parameters, vtune=0.85)
    plant.drive(outputs(pump_enable=0, hold=0))
    for _ in range(400):
        plant.advance()
        plant.drive(outputs(pump_enable=0, hold=0, p=plant.p))
    capacitors = np.array([parameters.c1_f, parameters.c2_f, parameters.c3_f])
    assert plant.detector_errors
    assert capacitors @ plant.state == pytest.approx(0.85 * capacitors.sum() + parameters.pump_leak_a * plant.time,
                                                     rel=1e-12)


# bbpd

def test_bbpd_decision(parameters):
    """bb_early after each ref_clk fall is 1 exactly when the divider edge came before ref_dtc + trim + offset."""
    parameters = dataclasses.replace(parameters, bbpd_offset_s=7e-12)
    plant = Plant(parameters)
    code, bbtrim = 50, 60
    plant.drive(outputs(code=code, bbtrim=bbtrim))
    decisions = []
    while len(decisions) < 400:
        event = plant.advance()
        plant.drive(outputs(code=code, bbtrim=bbtrim, p=plant.p))
        if event.kind == REF_FALL and plant.div_times:
            reference = plant.reference.last_rise
            point = reference + plant.dtc(2, code) + (bbtrim - 64) * parameters.bbtrim_step_s + 7e-12
            last_div = max(t for t in plant.div_times if t <= point) if min(plant.div_times) <= point else -1
            early = 1 if point - last_div < 8 / parameters.ring_hz(8, 0.85) else 0
            decisions.append((early, plant.bb_early))
    assert all(expected == seen for expected, seen in decisions)
    assert 0 < sum(seen for _, seen in decisions) < len(decisions)


# reference

def test_reference_step_and_stop(parameters):
    plant = Plant(parameters)
    plant.drive(outputs())
    rises = []
    while len(rises) < 12:
        event = plant.advance()
        plant.drive(outputs(p=plant.p))
        if event.kind == REF_RISE:
            rises.append(event.time)
            if len(rises) == 4:
                plant.reference.phase_step(200e-12)
            if len(rises) == 8:
                plant.reference.change_period(25e-9)
    periods = np.diff(rises)
    assert periods[2] == pytest.approx(20e-9) and periods[3] == pytest.approx(20.2e-9)
    assert periods[8] == pytest.approx(25e-9)
    plant.reference.stop()
    kinds = []
    for _ in range(12):
        kinds.append(plant.advance().kind)
        plant.drive(outputs(p=plant.p))
    assert REF_RISE not in kinds and DIV_RISE in kinds
