"""Measurements on synthetic waveforms with known answers."""
import numpy as np
import pytest

from benchwire.errors import CheckError
from benchwire.measure import CrossingError, Edge, Thresholds, charge, crossing_time, delay, format_time, transition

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


#: A node loaded 1000 times over: it rises to 0.2 V by the end of a 3.2 ns run.
T_SLOW = np.linspace(0, 3.2e-9, 321)
V_SLOW = 0.2 * (1 - np.exp(-T_SLOW / 1e-9)) / (1 - np.exp(-3.2))


def test_missing_rise_crossing_states_the_highest_voltage_and_when():
    with pytest.raises(CrossingError) as err:
        crossing_time(T_SLOW, V_SLOW, 1.44, Edge.RISE, after=20e-12)
    assert str(err.value) == ("no rise crossing of 1.44 V after 20 ps: reached 0.2 V at most, by 3.2 ns "
                              "(end of the waveform 3.2 ns)")
    assert (err.value.reached, err.value.at, err.value.end) == pytest.approx((0.2, 3.2e-9, 3.2e-9))


def test_missing_crossing_of_a_named_node_reads_as_what_it_reached():
    with pytest.raises(CrossingError, match=r"^output y reached 0\.2 V of 1\.44 V by 3\.2 ns "
                                            r"\(no rise crossing after 20 ps; end of the waveform 3\.2 ns\)$"):
        crossing_time(T_SLOW, V_SLOW, 1.44, Edge.RISE, after=20e-12, node="output y")
    with pytest.raises(CrossingError, match=r"^output y came down to 1\.6 V of 0\.36 V by 3\.2 ns "
                                            r"\(no fall crossing after 20 ps; end of the waveform 3\.2 ns\)$"):
        crossing_time(T_SLOW, 1.8 - V_SLOW, 0.36, Edge.FALL, after=20e-12, node="output y")


def test_missing_fall_crossing_states_the_lowest_voltage_and_when():
    v = np.interp(T_SLOW, [0, 1e-9, 3.2e-9], [1.8, 1.7, 1.75])  # down to 1.7 V at 1 ns, then back up
    with pytest.raises(CrossingError) as err:
        crossing_time(T_SLOW, v, 0.36, Edge.FALL, after=20e-12)
    assert str(err.value) == ("no fall crossing of 0.36 V after 20 ps: came down to 1.7 V at lowest, by 1 ns "
                              "(end of the waveform 3.2 ns)")


def test_missing_crossing_already_past_or_after_the_end():
    t = np.linspace(0, 1e-9, 101)
    v = np.interp(t, [0, 0.1e-9, 0.2e-9], [0, 1.8, 1.8])  # rose through 0.9 V before 0.5 ns
    with pytest.raises(CrossingError, match=r"^no rise crossing of 0\.9 V after 500 ps: already at 1\.8 V then, "
                                            r"above it \(end of the waveform 1 ns\)$"):
        crossing_time(t, v, 0.9, Edge.RISE, after=0.5e-9)
    with pytest.raises(CrossingError, match=r"^input a: no rise crossing of 0\.9 V after 2 ns: "
                                            r"the waveform ends at 1 ns$"):
        crossing_time(t, v, 0.9, Edge.RISE, after=2e-9, node="input a")


def test_delay_names_the_node_that_did_not_cross():
    vin = np.interp(T_SLOW, [0, 0.1e-9], [0, 1.8])
    with pytest.raises(CrossingError, match=r"^output \(y\) reached 0\.2 V of 0\.9 V"):
        delay(T_SLOW, vin, V_SLOW, 1.8, Edge.RISE, Edge.RISE, TH, nodes=("input (a)", "output (y)"))
    with pytest.raises(CrossingError, match=r"^signal z reached 0\.2 V of 0\.36 V"):
        transition(T_SLOW, V_SLOW, 1.8, Edge.RISE, TH, node="signal z")


def test_format_time_picks_a_readable_unit():
    assert [format_time(x) for x in (0.0, 2.0, 20e-12, 3.2e-9, 999.96e-12, 1.5e-6, 4e-3, 2e-16)] == \
        ["0 s", "2 s", "20 ps", "3.2 ns", "1 ns", "1.5 us", "4 ms", "0.2 fs"]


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


# ------------------------------------------------------------------ the three-state disable criterion


def _release_wave(sign: float = 1.0, kick: bool = False, end_level: float = 0.0):
    """A driver's current (A): 100 uA (times ``sign``) until 100 ps, then an exponential fall (tau 20 ps) to
    ``end_level`` of it; with ``kick``, a dip to -0.5 at 60-70 ps and back to 1.0 before the fall."""
    t = np.linspace(0, 1.2e-9, 12001)
    d = np.where(t < 100e-12, 1.0, end_level + (1 - end_level) * np.exp(-(t - 100e-12) / 20e-12))
    if kick:
        d = np.where((t > 60e-12) & (t < 70e-12), -0.5, d)
    return t, sign * 100e-6 * d


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_release_follows_the_drive_either_sign(sign):
    from benchwire.measure import current_release
    t, i = _release_wave(sign)
    got = current_release(t, i, t_trip=90e-12, fraction=0.1, t_on=20e-12)
    assert got == pytest.approx(100e-12 + 20e-12 * np.log(10) - 90e-12, abs=0.02e-12)


def test_current_release_takes_the_last_fall_not_a_kick_before_it():
    """A kick that carries the current through the fraction and back (an enable edge coupling onto the held
    output) does not count: the last fall does, and the first would be 46 ps early."""
    from benchwire.measure import current_release
    t, i = _release_wave(kick=True)
    got = current_release(t, i, t_trip=90e-12, fraction=0.1, t_on=20e-12)
    assert got == pytest.approx(100e-12 + 20e-12 * np.log(10) - 90e-12, abs=0.02e-12)


@pytest.mark.parametrize("fraction, later", [(0.2, False), (0.05, True)])
def test_current_release_lower_fraction_is_later(fraction, later):
    from benchwire.measure import current_release
    t, i = _release_wave()
    ref = current_release(t, i, 90e-12, 0.1, 20e-12)
    assert (current_release(t, i, 90e-12, fraction, 20e-12) > ref) is later


def test_current_release_refuses_a_driver_that_never_lets_go():
    """A tail that rises and falls between 0.05 and 0.15 of the on-current over the last 0.2 ns: the
    greatest value of the tail (not the least) is judged, so it is not released."""
    from benchwire.errors import CheckError
    from benchwire.measure import current_release
    t, i = _release_wave(end_level=0.1)
    i = i + 100e-6 * 0.05 * np.sin(2 * np.pi * t / 50e-12) * (t > 0.8e-9)
    with pytest.raises(CheckError, match=r"held z: still 0\.15 of its on-value .* not released"):
        current_release(t, i, 90e-12, 0.1, 20e-12, node="current into held z")
