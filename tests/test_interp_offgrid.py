"""Every interpolation off the grid, in both axes where there are two, in the last interval, on tables
whose corners all differ, against values computed by hand (the arithmetic is in the comments)."""
import numpy as np
import pytest

from benchwire.devices.table import _tensor2, interp2, junction_spline
from benchwire.devices.trajectory import drift, implied_delay_error, implied_time_change
from benchwire.errors import CheckError
from benchwire.measure import CrossingError, Edge, charge, charge_to_trip, crossing_time
from benchwire.path.spice import _settled
from benchwire.ring.freq import rising_crossings
from benchwire.verify.interp import table_lookup

# -- NLDM look-up (verify/interp.py) ------------------------------------------------------------------
I1 = np.array([1.0, 2.0, 4.0])
I2 = np.array([10.0, 20.0, 50.0])
V = np.array([[1.0, 2.0, 4.0],
              [3.0, 7.0, 11.0],
              [5.0, 13.0, 29.0]])    # the last cell's corners 7, 11, 13, 29; the table's 1, 4, 5, 29


def test_table_corners_all_differ():
    assert len({V[0, 0], V[0, -1], V[-1, 0], V[-1, -1]}) == 4
    assert len({V[1, 1], V[1, 2], V[2, 1], V[2, 2]}) == 4


def test_lookup_off_grid_in_the_last_cell():
    # x1 = 3.5: a = (3.5 - 2) / 2 = 0.75; x2 = 26: b = (26 - 20) / 30 = 0.2
    # 0.25 * 0.8 * 7 + 0.75 * 0.8 * 13 + 0.25 * 0.2 * 11 + 0.75 * 0.2 * 29 = 1.4 + 7.8 + 0.55 + 4.35
    assert table_lookup(I1, I2, V, 3.5, 26.0) == pytest.approx(14.1, rel=1e-12)
    # the axes the other way round would read 13.0: 0.8 * 0.25 * 7 + 0.2 * 0.25 * 13 + 0.8 * 0.75 * 11 + ...
    assert table_lookup(I2, I1, V.T, 26.0, 3.5) == pytest.approx(14.1, rel=1e-12)


def test_lookup_extrapolates_linearly_past_both_ends():
    # past the last knots: a = (5 - 2) / 2 = 1.5, b = (60 - 20) / 30 = 4/3
    # (-0.5)(-1/3) 7 + 1.5 (-1/3) 13 + (-0.5)(4/3) 11 + 1.5 (4/3) 29 = 7/6 - 13/2 - 22/3 + 58 = 272/6
    assert table_lookup(I1, I2, V, 5.0, 60.0) == pytest.approx(272 / 6, rel=1e-12)
    # before the first: a = (0.5 - 1) / 1 = -0.5, b = (5 - 10) / 10 = -0.5
    # 1.5 * 1.5 * 1 + (-0.5)(1.5) 3 + 1.5 (-0.5) 2 + (-0.5)(-0.5) 7 = 2.25 - 2.25 - 1.5 + 1.75
    assert table_lookup(I1, I2, V, 0.5, 5.0) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("x1, want", [
    (3.5, 9.5),      # last interval: 5 + 0.75 * (11 - 5)
    (1.25, 2.75),    # first: 2 + 0.25 * (5 - 2)
    (6.0, 17.0),     # past the end: 5 + 2 * 6
    (0.0, -1.0),     # before the start: 2 - 1 * 3
])
def test_lookup_one_index_1_only(x1, want):
    """A table of one load (index_2 of one value): linear in transition; the load is not read."""
    col = np.array([[2.0], [5.0], [11.0]])
    for x2 in (0.5, 15.0, 1e3):
        assert table_lookup(I1, [15.0], col, x1, x2) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("x2, want", [
    (26.0, 6.2),     # last interval: 5 + 0.2 * (11 - 5)
    (12.0, 2.6),     # first: 2 + 0.2 * (5 - 2)
    (80.0, 17.0),    # past the end: 5 + 2 * 6
    (5.0, 0.5),      # before the start: 2 - 0.5 * 3
])
def test_lookup_one_index_2_only(x2, want):
    """A table of one transition (index_1 of one value): linear in load; the transition is not read."""
    row = np.array([[2.0, 5.0, 11.0]])
    for x1 in (0.1, 3.0, 1e3):
        assert table_lookup([3.0], I2, row, x1, x2) == pytest.approx(want, rel=1e-12)


def test_lookup_of_one_value_and_of_two_knots():
    assert table_lookup([3.0], [15.0], [[7.0]], 100.0, -4.0) == 7.0
    # two knots each way: a = (1.8 - 1) / 1 = 0.8, b = (14 - 10) / 10 = 0.4
    # 0.2 * 0.6 * 1 + 0.8 * 0.6 * 3 + 0.2 * 0.4 * 2 + 0.8 * 0.4 * 7 = 0.12 + 1.44 + 0.16 + 2.24
    assert table_lookup([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 7.0]], 1.8, 14.0) == pytest.approx(3.96)


# -- implied time change, drift and charge along a waveform (devices/trajectory.py, measure.py) -----
PS, NS = 1e-12, 1e-9
T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
I_KIT = np.array([2.0, 3.0, 4.0, 6.0, 8.0]) * 1e-4
I_TAB = np.array([2.0, 2.0, 4.0, 3.0, 2.0]) * 1e-4


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_implied_time_change_with_a_ratio_that_varies(sign):
    """Both currents linear between rows, the ratio I_kit / I_table not: window 0.5 .. 3.5 ps.

    At 0.5: 2.5 / 2 = 1.25; at 1, 2, 3: 3/2, 4/4, 6/3; at 3.5: 7 / 2.5 = 2.8 (the ratio interpolated
    instead would read 3). Trapezoids of ratio - 1 (ps): 0.5 (0.25 + 0.5) / 2 + (0.5 + 0) / 2 + (0 + 1) / 2
    + 0.5 (1 + 1.8) / 2 = 0.1875 + 0.25 + 0.5 + 0.7 = 1.6375.
    """
    got = implied_time_change(T * PS, sign * I_KIT, sign * I_TAB, 0.5 * PS, 3.5 * PS)
    assert got == pytest.approx(1.6375 * PS, rel=1e-12, abs=0)
    assert implied_delay_error(T * PS, sign * I_KIT, sign * I_TAB, 0.5 * PS, 3.5 * PS, 50 * PS) == pytest.approx(
        1.6375 / 50, rel=1e-12)


def test_implied_time_change_inside_the_last_interval():
    # window 3.2 .. 3.7 ps, no row inside: 6.4 / 2.8 = 16/7 and 7.4 / 2.3 = 74/23 at its ends
    # 0.5 * (16/7 - 1 + 74/23 - 1) / 2 = 0.25 * (9/7 + 51/23) = 0.25 * (207 + 357) / 161 = 141 / 161 ps
    got = implied_time_change(T * PS, I_KIT, I_TAB, 3.2 * PS, 3.7 * PS)
    assert got == pytest.approx(141 / 161 * PS, rel=1e-12, abs=0)


I_LEAK = np.array([1.0, 3.0, 2.0, 5.0, 4.0]) * 1e-12


def test_drift_of_a_varying_current_with_the_window_off_the_rows():
    # 0.5 .. 3.5 ns: 2 pA at 0.5, 4.5 pA at 3.5; trapezoids (pA ns) 0.5 (2 + 3) / 2 + (3 + 2) / 2
    # + (2 + 5) / 2 + 0.5 (5 + 4.5) / 2 = 1.25 + 2.5 + 3.5 + 2.375 = 9.625 pA ns, on 10 fF
    assert drift(T * NS, I_LEAK, 10e-15, 0.5 * NS, 3.5 * NS) == pytest.approx(9.625e-21 / 10e-15, rel=1e-12, abs=0)


def test_charge_of_a_varying_current_with_the_window_off_the_rows():
    assert charge(T * NS, I_LEAK, 0.5 * NS, 3.5 * NS) == pytest.approx(9.625e-21, rel=1e-12, abs=0)
    # inside the last interval: 3.25 .. 3.75 ns, 4.75 and 4.25 pA: 0.5 * 4.5 = 2.25 pA ns
    assert charge(T * NS, I_LEAK, 3.25 * NS, 3.75 * NS) == pytest.approx(2.25e-21, rel=1e-12, abs=0)


def test_charge_to_trip_with_start_and_crossing_off_the_rows():
    """Pin 0, 0.4, 0.8, 1.6 V at 0..3 ns: 0.9 V crossed at 2 + 0.1 / 0.8 = 2.125 ns (last interval); from
    0.5 ns (0.2 V, 2 uA) it moved 0.7 V. Current 1, 3, 2, 4 uA: 0.5 (2 + 3) / 2 + (3 + 2) / 2
    + 0.125 (2 + 2.25) / 2 = 1.25 + 2.5 + 0.265625 = 4.015625 uA ns; over 0.7 V: 5.736607... fF."""
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, 0.4, 0.8, 1.6])
    i = np.array([1.0, 3.0, 2.0, 4.0]) * 1e-6
    got = charge_to_trip(t, v, i, 1.8, Edge.RISE, 0.5, 0.5 * NS)
    assert got == pytest.approx(4.015625e-15 / 0.7, rel=1e-12, abs=0)


# -- crossings and levels between samples (measure.py, ring/freq.py, path/spice.py) -----------------
TC = np.array([0.0, 1.0, 2.0, 3.0]) * NS


@pytest.mark.parametrize("v, edge, want", [
    ([0.0, 0.2, 0.5, 1.7], Edge.RISE, 2.0 + 0.4 / 1.2),    # 0.9 V between 0.5 V and 1.7 V
    ([1.8, 1.6, 1.3, 0.1], Edge.FALL, 2.0 + 0.4 / 1.2),    # 0.9 V between 1.3 V and 0.1 V
])
def test_crossing_in_the_last_interval(v, edge, want):
    assert crossing_time(TC, np.array(v), 0.9, edge) == pytest.approx(want * NS, rel=1e-12, abs=0)


def test_rising_crossings_in_the_last_interval():
    got = rising_crossings(TC, np.array([0.0, 1.2, 0.5, 1.7]), 0.9)
    # up through 0.9 V between 0 and 1.2 V (0.75 ns) and between 0.5 and 1.7 V (2 + 0.4 / 1.2 ns)
    np.testing.assert_allclose(got, np.array([0.75, 2.0 + 0.4 / 1.2]) * NS, rtol=1e-12, atol=0)


def test_missing_crossing_states_the_level_at_a_start_between_samples():
    # crossed 0.5 V at 0.5 ns; after 1.5 ns it is at 1.0 + 0.5 * 0.6 = 1.3 V (last interval)
    with pytest.raises(CrossingError, match=r"already at 1\.3 V then, above it"):
        crossing_time(np.array([0.0, 1.0, 2.0]) * NS, np.array([0.0, 1.0, 1.6]), 0.5, Edge.RISE, after=1.5 * NS)


@pytest.mark.parametrize("v, high, at, level", [
    ([0.0, 1.7, 1.8, 1.74], True, 2.5, None),     # 1.77 V > 0.98 * 1.8 = 1.764 V
    ([0.0, 1.7, 1.8, 1.74], True, 2.8, 1.752),    # 1.8 - 0.8 * 0.06
    ([1.8, 0.1, 0.0, 0.06], False, 2.5, None),    # 0.03 V < 0.02 * 1.8 = 0.036 V
    ([1.8, 0.1, 0.0, 0.06], False, 2.8, 0.048),   # 0.8 * 0.06
])
def test_settled_level_between_samples(v, high, at, level):
    if level is None:
        _settled(TC, np.array(v), at * NS, high, 1.8)
    else:
        with pytest.raises(CheckError, match=rf"at {level:.3f} V at 2\.8 ns, not settled"):
            _settled(TC, np.array(v), at * NS, high, 1.8)


# -- cubic tensor splines of the device tables (devices/table.py) -----------------------------------
def poly(a, b):
    """Cubic in each variable: a cubic interpolating spline reproduces it exactly, between any knots."""
    return 1 + 2 * a - b + 0.5 * a * b + 0.3 * a**3 - 0.2 * b**3 + 0.1 * a**2 * b**3


# poly(2.3, 2.1) = 1 + 4.6 - 2.1 + 2.415 + 3.6501 - 1.8522 + 0.1 * 5.29 * 9.261 (4.899069) = 12.611969
AT, WANT = (2.3, 2.1), 12.611969
NODES = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5])


def test_poly_corners_all_differ():
    # last cell 2..2.5 on both axes: 9.0, 10.525, 14.5875, 17.953125
    corners = [poly(2.0, 2.0), poly(2.0, 2.5), poly(2.5, 2.0), poly(2.5, 2.5)]
    assert corners == pytest.approx([9.0, 10.525, 14.5875, 17.953125], rel=1e-12)
    assert poly(*AT) == pytest.approx(WANT, rel=1e-12)


def test_interp2_off_grid_in_the_last_cell():
    ta, tb, coef = interp2(NODES, poly(NODES[:, None], NODES[None, :]))
    got = _tensor2(coef, ta, 3, tb, 3, np.array([AT[0]]), np.array([AT[1]]))
    assert got[0] == pytest.approx(WANT, rel=1e-12)
    # and with the axes the other way round: poly(2.1, 2.3) is another value
    swapped = _tensor2(coef, ta, 3, tb, 3, np.array([AT[1]]), np.array([AT[0]]))
    assert swapped[0] == pytest.approx(poly(2.1, 2.3), rel=1e-12) and abs(swapped[0] - WANT) > 1


def test_interp2_trailing_value_axes():
    """The correction's coefficients carry a trailing axis: each slice is its own spline."""
    grid = np.stack([poly(NODES[:, None], NODES[None, :]), -2 * poly(NODES[:, None], NODES[None, :])], axis=-1)
    ta, tb, coef = interp2(NODES, grid)
    got = _tensor2(coef, ta, 3, tb, 3, np.array([AT[0]]), np.array([AT[1]]))
    assert got.shape == (1, 2) and got[0] == pytest.approx([WANT, -2 * WANT], rel=1e-12)


def test_junction_spline_off_grid_on_two_different_axes():
    """asinh(J / j0) on gate nodes every 0.5 V and terminal nodes every 0.25 V: off both, last cell."""
    vj = np.linspace(0.0, 2.5, 11)
    j0 = 1e-12
    junction = j0 * np.sinh(poly(NODES[:, None], vj[None, :]))
    tg, tv, c = junction_spline(NODES, vj, junction, j0)
    got = _tensor2(c, tg, 3, tv, 3, np.array([AT[0]]), np.array([AT[1]]))
    assert got[0] == pytest.approx(WANT, rel=1e-10)


def test_line_lookup_off_the_knots_and_in_the_last_interval():
    """A 1-D table (a disable arc's, over the transition alone) whose every value differs: off the knots in
    the first and the last interval, linear between the neighbours, never the other interval's."""
    from benchwire.verify.interp import line_lookup, lookup

    x = np.array([1e-11, 3e-11, 1e-10, 4e-10])
    v = np.array([2e-12, 7e-12, 5e-12, 19e-12])
    for k, u in ((0, 0.3), (2, 0.7)):                         # first and last interval
        q = x[k] + u * (x[k + 1] - x[k])
        assert line_lookup(x, v, q) == pytest.approx(v[k] + u * (v[k + 1] - v[k]), rel=1e-12)
        assert lookup({"index_1": x, "cell_rise": v}, "cell_rise", q, 123.0) == line_lookup(x, v, q)
    assert line_lookup(x, v, 8e-10) == pytest.approx(v[3] + (8e-10 - x[3]) / (x[3] - x[2]) * (v[3] - v[2]))
