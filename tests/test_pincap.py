"""Input pin capacitance: the delay-matched capacitor (closed form) and the charge method, on
synthetic waveforms with a known capacitor."""
import numpy as np
import pytest

from benchwire.characterize.pincap import (delay_matched_capacitance, rc_ramp_delay, rc_ramp_response,
                                           tau_from_delay)
from benchwire.errors import CheckError
from benchwire.measure import Edge, charge_to_trip


def euler_rc(tau: float, ramp: float, t_end: float, n: int = 400_000):
    """Brute-force RC charged by a 0..1 ramp (fine explicit steps), independent of the closed form."""
    t = np.linspace(0.0, t_end, n)
    dt = t[1] - t[0]
    src = np.clip(t / ramp, 0, 1)
    v = np.zeros_like(t)
    for k in range(1, n):
        v[k] = v[k - 1] + dt * (src[k - 1] - v[k - 1]) / tau
    return t, src, v


def test_closed_form_matches_brute_force():
    tau, ramp = 44e-12, 10e-12
    t, src, v = euler_rc(tau, ramp, 400e-12)
    assert np.max(np.abs(rc_ramp_response(t, tau, ramp) - v)) < 2e-4


@pytest.mark.parametrize("tau", [5e-12, 44e-12, 300e-12])
def test_delay_inverse_round_trip(tau):
    assert tau_from_delay(rc_ramp_delay(tau, 10e-12), 10e-12) == pytest.approx(tau, rel=1e-9)


def test_step_limit_is_rc_ln2():
    assert rc_ramp_delay(40e-12, 1e-16) == pytest.approx(40e-12 * np.log(2), rel=1e-4)


def test_non_positive_delay_is_an_error():
    with pytest.raises(CheckError):
        tau_from_delay(0.0, 10e-12)


@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
def test_delay_matched_capacitance_recovers_a_linear_capacitor(edge):
    r, c, ramp, vdd, t0 = 20e3, 2.2e-15, 10e-12, 1.8, 20e-12
    t = np.linspace(0, 500e-12, 20001)
    up_src = np.clip((t - t0) / ramp, 0, 1)
    up_pin = rc_ramp_response(t - t0, r * c, ramp)
    src, pin = (vdd * up_src, vdd * up_pin) if edge is Edge.RISE else (vdd * (1 - up_src), vdd * (1 - up_pin))
    _, got = delay_matched_capacitance(t, src, pin, vdd, edge, 0.5, r, ramp)
    assert got == pytest.approx(c, rel=1e-3)


@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
def test_charge_to_trip_recovers_a_linear_capacitor(edge):
    c, vdd, t0, ramp = 2.0e-15, 1.8, 20e-12, 83e-12
    t = np.linspace(0, 200e-12, 4001)
    frac = np.clip((t - t0) / ramp, 0, 1)
    v = vdd * frac if edge is Edge.RISE else vdd * (1 - frac)
    i = c * np.gradient(v, t)
    assert charge_to_trip(t, v, i, vdd, edge, 0.5, t0) == pytest.approx(c, rel=1e-3)


def test_charge_to_trip_needs_a_moving_pin():
    t = np.linspace(0, 1e-10, 11)
    with pytest.raises(CheckError):
        charge_to_trip(t, np.full(11, 0.9), np.zeros(11), 1.8, Edge.RISE, 0.5, 0.0)
