import dataclasses
import math

import pytest

from dacite_lo import loopmodel
from dacite_lo.loopmodel import Loop
from dacite_lo.waves import MeasureError


def designed(unity_hz, margin_deg, icp=20e-6, kvco=12e6, n_div=12.6):
    """Third-order loop whose margin peaks at unity_hz: zero and pole sqrt(b) either side."""
    t = math.tan(math.radians(margin_deg))
    root_b = t + math.sqrt(t * t + 1)
    b = root_b ** 2
    w_unity = 2 * math.pi * unity_hz
    w_zero = w_unity / root_b
    total = icp * kvco / (n_div * w_unity ** 2) * math.hypot(1, root_b) / math.hypot(1, 1 / root_b)
    c1 = total * (b - 1) / b
    c2 = total / b
    return Loop(icp=icp, kvco=kvco, n_div=n_div, r1=1 / (w_zero * c1), c1=c1, c2=c2)


# KNOWN ANSWERS
def test_designed_loop_has_its_unity_gain_and_margin():
    loop = designed(200e3, 60)
    assert loopmodel.unity_gain_hz(loop) == pytest.approx(200e3, rel=1e-6)
    assert loopmodel.phase_margin_deg(loop) == pytest.approx(60, abs=1e-4)


def test_200_khz_unity_and_60_degrees_give_312_khz():
    loop = designed(200e3, 60)
    assert loopmodel.bandwidth_hz(loop) == pytest.approx(312e3, rel=0.01)
    assert loopmodel.peaking_db(loop) == pytest.approx(1.7, abs=0.05)


def test_half_the_gain_is_not_312_khz():
    loop = dataclasses.replace(designed(200e3, 60), icp=10e-6)
    bandwidth = loopmodel.bandwidth_hz(loop)
    assert not bandwidth == pytest.approx(312e3, rel=0.1)
    assert bandwidth < 200e3


def test_plan_loop_is_200_khz():
    plan = Loop(icp=20e-6, kvco=12e6, n_div=12.6, r1=45.5e3, c1=102e-12, c2=6.3e-12, cvar=1.6e-12, rvar=5e3)
    assert loopmodel.unity_gain_hz(plan) == pytest.approx(128e3, rel=0.01)
    assert loopmodel.bandwidth_hz(plan) == pytest.approx(200e3, rel=0.02)
    assert loopmodel.phase_margin_deg(plan) == pytest.approx(60, abs=1)


def test_bandwidth_grows_with_pump_current():
    low = designed(100e3, 60)
    high = dataclasses.replace(low, icp=2 * low.icp)
    assert loopmodel.bandwidth_hz(high) > 1.5 * loopmodel.bandwidth_hz(low)


def test_varactor_resistance_costs_margin():
    base = designed(200e3, 60)
    loaded = dataclasses.replace(base, cvar=base.c2, rvar=2 * base.r1)
    assert loopmodel.phase_margin_deg(loaded) < loopmodel.phase_margin_deg(base) - 2


# GARBLED LOOPS
@pytest.mark.parametrize("field, value", [("c2", -1e-12), ("icp", 0.0), ("kvco", float("nan")),
                                          ("cvar", -1e-12), ("r1", "45k")])
def test_garbled_values_fail(field, value):
    values = dataclasses.asdict(designed(200e3, 60))
    values[field] = value
    with pytest.raises(MeasureError):
        Loop(**values)


def test_pole_below_zero_leaves_little_margin():
    loop = Loop(icp=20e-6, kvco=12e6, n_div=12.6, r1=45.5e3, c1=1e-12, c2=100e-12)
    assert loopmodel.phase_margin_deg(loop) < 15


def test_gain_that_never_crosses_one_fails():
    loop = Loop(icp=1e-15, kvco=1.0, n_div=12.6, r1=45.5e3, c1=102e-12, c2=6.3e-12)
    with pytest.raises(MeasureError):
        loopmodel.unity_gain_hz(loop)
