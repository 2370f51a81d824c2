"""Measurements on synthetic waveforms with known answers."""
import numpy as np
import pytest

from benchwire.errors import CheckError
from benchwire.measure import Edge, Thresholds, charge, crossing_time, delay, transition

TH = Thresholds()


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def test_crossing_time_linear_ramp_is_exact_between_samples():
    t = np.linspace(0, 1e-9, 101)
    v = ramp(t, 0.1e-9, 0.6e-9, 0, 1.8)
    assert crossing_time(t, v, 0.9, Edge.RISE) == pytest.approx(0.35e-9, rel=1e-9)


def test_crossing_time_respects_after_and_direction():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    first_fall = crossing_time(t, v, 0.9, Edge.FALL)
    assert first_fall == pytest.approx(0.5e-9, abs=1e-13)
    assert crossing_time(t, v, 0.9, Edge.RISE, after=0.1e-9) == pytest.approx(1.0e-9, abs=1e-13)


def test_crossing_time_missing_raises():
    t = np.linspace(0, 1, 10)
    with pytest.raises(CheckError, match="no rise crossing"):
        crossing_time(t, np.zeros_like(t), 0.5, Edge.RISE)


def test_delay_and_transition_of_known_ramps():
    t = np.linspace(0, 2e-9, 20001)
    vin = ramp(t, 0.1e-9, 0.2e-9, 0, 1.8)            # 50 % at 0.15 ns
    vout = ramp(t, 0.2e-9, 0.5e-9, 1.8, 0)           # 50 % at 0.35 ns, 80->20 % in 0.18 ns
    assert delay(t, vin, vout, 1.8, Edge.RISE, Edge.FALL, TH) == pytest.approx(0.2e-9, rel=1e-6)
    assert transition(t, vout, 1.8, Edge.FALL, TH) == pytest.approx(0.18e-9, rel=1e-6)


def test_transition_applies_slew_derate():
    th = Thresholds(slew_derate=0.5)
    t = np.linspace(0, 1e-9, 10001)
    v = ramp(t, 0.0, 1e-9, 0, 1.0)
    assert transition(t, v, 1.0, Edge.RISE, th) == pytest.approx(1.2e-9, rel=1e-6)


def test_ramp_time_inverts_table_transition():
    assert TH.ramp_time(60e-12, Edge.RISE) == pytest.approx(100e-12)


def test_negative_delay_of_slow_input_is_measured():
    t = np.linspace(0, 3e-9, 30001)
    vin = ramp(t, 0.0, 2e-9, 0, 1.8)                 # 50 % at 1.0 ns
    vout = ramp(t, 0.7e-9, 0.9e-9, 1.8, 0)           # 50 % at 0.8 ns
    assert delay(t, vin, vout, 1.8, Edge.RISE, Edge.FALL, TH) == pytest.approx(-0.2e-9, rel=1e-6)


def test_charge_of_constant_current():
    t = np.linspace(0, 1e-9, 11)
    assert charge(t, np.full_like(t, 1e-3), 0.25e-9, 0.75e-9) == pytest.approx(0.5e-12)
