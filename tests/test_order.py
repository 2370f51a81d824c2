"""Order tests: every worst, least or greatest value that is judged, reported or written to Liberty,
on unequal inputs in both orders, with expected values that change when min and max change places.

tests/test_mutations.py swaps min and max in a copy of each of these reductions and runs the test
named beside it here, expecting it to fail.
"""
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benchwire import report
from benchwire.cells import BW_NAND2_1
from benchwire.characterize.result import ArcResult, CellResult
from benchwire.devices import accuracy, trajectory
from benchwire.devices.sweep import FLOOR_VM, OFF_MARGIN, DeviceSpec, current_floor
from benchwire.devices.trajectory import (Case, Circuit, DeviceResult, Instance, OffResult, OutputResult, Stats,
                                          SwingResult, Trajectory, error_stats, format_section, row_weights)
from benchwire.errors import CheckError
from benchwire.liberty.header import read_header
from benchwire.liberty.writer import format_cell
from benchwire.measure import CrossingError, Edge, Thresholds, crossing_time
from benchwire.ring.stage import RingComparison, worst_ring
from benchwire.sta.sdf import check_iopaths
from benchwire.symmetry import bench
from benchwire.symmetry.measure import gummel_ratio, gummel_two_steps
from benchwire.verify.compare import Comparison, tolerance, worst_by_table
from benchwire.verify.entries import EntryCheck, check_limit, check_monotone, table_checks, worst_by_entry
from benchwire.verify.peer import bin_edges
from benchwire.verify.record import worst_check
from benchwire.verify.stage import worst_numeric, worst_per_place

NFET = DeviceSpec("sky130_fd_pr__nfet_01v8", 5e-7, 1.5e-7)


def both(items):
    """``items`` and the same reversed: a reduction must not depend on which comes first."""
    return [list(items), list(items)[::-1]]


# -- Gummel ratio (symmetry/measure.py) ------------------------------------------------------------
H = 0.25e-3
VX = H * np.arange(-40, 41)          # -10..10 mV at h; interior points up to 39 h = 9.75 mV
VX2 = H / 2 * np.arange(-80, 81)     # the same window at h/2; interior points up to 79 h/2 = 9.875 mV
G, D = 1e-3, 1.0                     # S, A/V**3


def one_sided_kink(vx, a, b):
    """G vx + D vx**3 plus a vx**2 for vx >= 0 and b vx**2 below: d2(0+) = 2a, d2(0-) = 2b, both exactly
    (the one-sided formula is exact for cubics); away from 0, d2 = 2a + 6 D vx (or 2b + 6 D vx)."""
    return G * vx + D * vx**3 + np.where(vx >= 0, a, b) * vx**2


# (a, b): d2(0+) = 2a, d2(0-) = 2b; the largest |d2| is at the window's positive end, 2a + 6 D x_max.
@pytest.mark.parametrize("a, b, d2_max", [
    (0.01, 0.002, 0.02 + 6 * 9.75e-3),     # 0.0785: d2(0+) the larger limit
    (0.002, 0.01, 0.004 + 6 * 9.75e-3),    # 0.0625: d2(0-) the larger limit
])
def test_gummel_ratio_takes_the_larger_limit_over_the_largest_d2(a, b, d2_max):
    g = gummel_ratio(VX, one_sided_kink(VX, a, b))
    assert (g.d2_plus, g.d2_minus) == pytest.approx((2 * a, 2 * b), rel=1e-6)
    assert g.d2_max == pytest.approx(d2_max, rel=1e-6)
    assert g.ratio == pytest.approx(0.02 / d2_max, rel=1e-6)     # 0.2548, or 0.32


@pytest.mark.parametrize("a, b, d2_max", [
    (0.01, 0.002, 0.02 + 6 * 9.875e-3),    # 0.07925
    (0.002, 0.01, 0.004 + 6 * 9.875e-3),   # 0.06325
])
def test_gummel_two_steps_takes_the_larger_limit_over_the_largest_d2(a, b, d2_max):
    """A cubic on each side reads the same at h and h/2: the converged limits are 2a and 2b."""
    g = gummel_two_steps(VX2, one_sided_kink(VX2, a, b))
    assert (g.d2_plus, g.d2_minus) == pytest.approx((2 * a, 2 * b), rel=1e-6)
    assert g.d2_max == pytest.approx(d2_max, rel=1e-6)
    assert g.ratio == pytest.approx(0.02 / d2_max, rel=1e-6)
    assert g.gated == pytest.approx(0.02 / d2_max, rel=1e-6)


Q = 150.0  # A/V**5


@pytest.mark.parametrize("kink", [0.0, 0.002])
def test_gummel_two_steps_gates_the_larger_of_converged_and_fine(kink):
    """A quintic Q vx**5 reads -120 Q k**3 at 0+ (+120 Q k**3 at 0-) at the step k, -15 Q h**3 at
    k = h/2, and converges to 0. Smooth (kink 0): the converged limits are 0, the fine reading is the
    larger. A kink c vx|vx| against it (2c - 15 Q h**3 at h/2, 2c converged): the converged is the larger."""
    vx = VX2
    g = gummel_two_steps(vx, G * vx + D * vx**3 + kink * vx * np.abs(vx) + Q * vx**5)
    assert (g.d2_plus, g.d2_minus) == pytest.approx((2 * kink, -2 * kink), abs=1e-9)
    assert g.fine.d2_plus == pytest.approx(2 * kink - 15 * Q * H**3, rel=1e-6)
    if kink == 0.0:
        assert g.ratio < 1e-9 < g.fine.ratio and g.gated == g.fine.ratio
    else:
        assert g.ratio > g.fine.ratio > 0 and g.gated == g.ratio


# -- the symmetry stage's figures (symmetry/bench.py) ------------------------------------------------
def test_symmetry_worst_figures_are_the_largest_over_the_tables():
    r1 = SimpleNamespace(slopes=np.array([1.0, 2.1, 3.0]), gummel=SimpleNamespace(gated=0.004))
    r2 = SimpleNamespace(slopes=np.array([1.05, 2.0, 2.8]), gummel=SimpleNamespace(gated=0.008))
    for rs in both([r1, r2]):
        dev, gummel = bench.worst_figures(rs)
        assert dev == pytest.approx(0.2)        # r2's H3, 2.8 against 3 (not r2's H1, 0.05)
        assert gummel == 0.008


def test_bench_lsq_error_is_the_largest_difference(monkeypatch):
    """The FFT against least squares: the largest relative difference over amplitudes and harmonics."""
    real = bench.measure.harmonics_lsq
    off = iter([1.001, 0.996, 1.002] + [1.0] * 5)      # the second amplitude's fit 0.4 % low

    def skewed(theta, current, *args, **kw):
        return real(theta, current, *args, **kw) * next(off)

    monkeypatch.setattr(bench.measure, "harmonics_lsq", skewed)
    theta = bench.phases()
    currents = np.array([1e-3 * v + 2e-4 * v**2 + 1e-4 * v**3 for v in
                         (amp * np.cos(theta) for amp in bench.AMPLITUDES)])
    res = bench.analyse(currents, G * bench.vx_grid() + D * bench.vx_grid()**3)
    assert res.lsq_error == pytest.approx(0.004, rel=1e-6)


# -- Liberty limits over arcs (liberty/writer.py) ---------------------------------------------------
def nand2_result(order) -> CellResult:
    """bw_nand2_1 with two arcs on different grids: A->Y to 1.5 ns and 0.19 pF, B->Y to 1.0 ns and 0.25 pF."""
    grids = {"A": (np.array([5e-12, 1e-10, 1.5e-9]), np.array([0.5e-15, 0.02e-12, 0.19e-12])),
             "B": (np.array([1e-11, 2e-10, 1.0e-9]), np.array([1e-15, 0.03e-12, 0.25e-12]))}
    arcs = []
    for arc in BW_NAND2_1.arcs:
        i1, i2 = grids[arc.related_pin]
        base = 10e-12 + 0.4 * i1[:, None] + 4e3 * i2[None, :]
        arcs.append(ArcResult(arc, {"index_1": i1, "index_2": i2, "cell_rise": 1.3 * base, "cell_fall": base,
                                    "rise_transition": 1.5 * base, "fall_transition": 0.8 * base}))
    caps = {p: {"capacitance": 2.2e-15, "rise_capacitance": 2.3e-15, "fall_capacitance": 2.1e-15} for p in "AB"}
    return CellResult(BW_NAND2_1, "synthetic", 6.256, caps, arcs if order == 0 else arcs[::-1], {})


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.hd_liberty())


@pytest.mark.parametrize("order", [0, 1])
def test_liberty_limits_are_the_largest_grid_edge_over_the_arcs(header, order):
    """max_transition from A->Y's grid (1.5 ns), max_capacitance from B->Y's (0.25 pF), whatever the arc order."""
    assert (header.time_scale, header.cap_scale) == (1e-9, 1e-12)
    text = "\n".join(format_cell(nand2_result(order), header))
    assert re.findall(r"max_transition : (\S+);", text) == ["1.5"] * 3      # pins A, B and Y
    assert re.findall(r"max_capacitance : (\S+);", text) == ["0.25"]


# -- limits against the grid and ngspice (verify/entries.py) ----------------------------------------
def comp(ratio: float, transition: float = 1.5e-9) -> Comparison:
    """A comparison of the given ratio: 100 ps measured, tolerance 5 ps."""
    return Comparison("cell_fall", transition, 5e-15, 100e-12, 100e-12 + ratio * 5e-12, 5e-12)


@pytest.mark.parametrize("corner", both([comp(0.4), comp(1.3)]))
def test_check_limit_takes_the_worst_corner(corner):
    c = check_limit("max_capacitance", "Y", 0.19e-12, 0.19e-12, corner)
    assert c.ratio == pytest.approx(1.3) and not c.passed
    assert "worst 1.30 of tolerance" in c.detail


@pytest.mark.parametrize("declared, corner_ratio, ratio", [
    (0.19e-12 * (1 + 0.9e-6), 0.3, 0.9),    # the grid edge the larger term
    (0.19e-12 * (1 + 0.2e-6), 0.7, 0.7),    # ngspice at the limit the larger
])
def test_check_limit_takes_the_larger_of_edge_and_corner(declared, corner_ratio, ratio):
    c = check_limit("max_capacitance", "Y", declared, 0.19e-12, [comp(corner_ratio)])
    assert c.ratio == pytest.approx(ratio, rel=1e-6) and c.passed


@pytest.mark.parametrize("comps", both([comp(0.3, 1e-10), comp(0.9, 1e-9)]))
def test_table_checks_keep_the_worst_comparison(comps):
    (c,) = table_checks(comps, "A->Y", "held out")
    assert c.ratio == pytest.approx(0.9) and "worst at transition 1e-09 s" in c.detail


@pytest.mark.parametrize("comps", both([comp(0.3, 1e-10), comp(0.9, 1e-9)]))
def test_worst_by_table_keeps_the_largest_ratio(comps):
    assert worst_by_table(comps)["cell_fall"].transition == 1e-9


def check(ratio, where="A->Y", entry="cell_rise", passed=True) -> EntryCheck:
    return EntryCheck(entry, where, 1.0, 1.0, ratio, passed)


@pytest.mark.parametrize("checks", both([check(0.2, "A->Y"), check(0.7, "B->Y")]))
def test_worst_by_entry_keeps_the_largest_ratio(checks):
    assert worst_by_entry(checks)["cell_rise"].where == "B->Y"


@pytest.mark.parametrize("checks", both([check(0.2, "A->Y", "cell_fall"), check(1.3, "A->Y", "cell_rise", False),
                                         check(0.7, "A", "max_transition")]))
def test_verdict_record_names_the_arcs_largest_ratio(checks):
    """The worst check of an arc, as the verdict record and PENDING.md name it (verify/record.py)."""
    assert worst_check(checks).entry == "cell_rise"


@pytest.mark.parametrize("checks", both([check(3.0, "A", "rise_capacitance", False),
                                         check(float("nan"), "A", "fall_capacitance", False)]))
def test_verdict_record_puts_a_failed_check_without_a_number_first(checks):
    assert worst_check(checks).entry == "fall_capacitance"


@pytest.mark.parametrize("measured, tol", [(100e-12, 5e-12), (10e-12, 2e-12)])
def test_tolerance_is_the_larger_of_relative_and_floor(measured, tol):
    """5 % of 100 ps (5 ps) above the 2 ps floor; 5 % of 10 ps (0.5 ps) below it."""
    assert tolerance(measured) == pytest.approx(tol, rel=1e-12, abs=0)


# -- monotone in load (verify/entries.py) -----------------------------------------------------------
I1, I2 = np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14, 1e-13])


@pytest.mark.parametrize("rows, worst", [
    ([[1.0, 0.98, 1.5], [1.0, 0.90, 1.5]], (1, 0)),    # the larger fall second
    ([[1.0, 0.90, 1.5], [1.0, 0.98, 1.5]], (0, 0)),    # ... or first
])
def test_monotone_reports_the_largest_fall(rows, worst):
    c = check_monotone(np.array(rows) * 1e-10, I1, I2, "cell_rise", "A->Y")
    assert (c.liberty, c.measured) == pytest.approx((0.90e-10, 1.0e-10), rel=1e-12, abs=0)
    assert c.ratio == pytest.approx(0.1 / 1e-4, rel=1e-9)      # a fall of 10 % over the allowance 1e-4
    assert f"at transition {I1[worst[0]]:.4g} s" in c.detail


@pytest.mark.parametrize("rows, at", [
    ([[1.0, 1.01, 1.5], [1.0, 1.05, 1.5]], 1e-11),    # the smaller rise first
    ([[1.0, 1.05, 1.5], [1.0, 1.01, 1.5]], 1e-10),    # ... or second
])
def test_monotone_without_a_fall_reports_the_smallest_rise(rows, at):
    c = check_monotone(np.array(rows) * 1e-10, I1, I2, "cell_rise", "A->Y")
    assert c.ratio == 0.0 and c.passed
    assert "smallest rise 1e-12 s (0.99 % of the value)" in c.detail and f"at transition {at:.4g} s" in c.detail


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_monotone_allows_the_fall_relative_to_the_larger_knot(sign):
    """A fall of d = 0.99995e-4 is allowed 1e-4 of the larger |value| of its two knots: from 1 to 1 - d
    (the larger first; ratio 0.99995, over the smaller it would be 1.00005 and fail) or from -1 to
    -(1 + d) (the larger second)."""
    d = 0.99995e-4
    v = np.array([[1.0, 1.0 - d], [1.0, 1.0 - d]]) if sign > 0 else np.array([[-1.0, -1.0 - d], [-1.0, -1.0 - d]])
    c = check_monotone(v, I1, I2[:2], "cell_rise", "A->Y")
    larger = 1.0 if sign > 0 else 1.0 + d
    assert c.ratio == pytest.approx(d / (1e-4 * larger), rel=1e-9) and c.passed


# -- device tables over the box (devices/accuracy.py) ----------------------------------------------
I_ON = 1e-4


class FakeTable:
    """A table whose current at point k is ``values[k]`` and whose conductance is on below 0.5 V only."""

    spec, g_on, i_on = NFET, 1e-3, I_ON

    def __init__(self, pts, values):
        self.key = {(g, s, d): v for g, s, d, v in zip(pts.vg, pts.vs, pts.vd, values)}

    def drain(self, vg, vs, vd):
        return np.array([self.key[p] for p in zip(vg, vs, vd)])

    def g(self, vg, u):
        return np.where(np.asarray(u) < 0.5, self.g_on, 0.0)


def box(order: int):
    """Two points in each of the five sets: errors 1e-6 and 4e-6 (1 % and 4 % of I_on and of the kit's 1e-4 A),
    the larger first or second; the largest, -5e-6, at (1.0, 0.2, 1.2) of set 4. One terminal below 0.5 V each."""
    vg, vs, vd, err, k = [], [], [], [], []
    for s in range(5):
        pair = [(1e-6, 0.2, 1.0), (4e-6 if s < 4 else -5e-6, 1.2 if s < 4 else 0.2, 0.3 if s < 4 else 1.2)]
        for e, a, b in (pair if order == 0 else pair[::-1]):
            vg.append(1.0 + 0.1 * s), vs.append(a), vd.append(b), err.append(e), k.append(s)
    pts = accuracy.Points(np.array(vg), np.array(vs), np.array(vd), np.array(k))
    kit = np.full(len(err), I_ON)
    return pts, kit, FakeTable(pts, kit + np.array(err))


@pytest.mark.parametrize("order", [0, 1])
def test_accuracy_by_set_worst_point_and_scope_worst(order):
    pts, kit, table = box(order)
    acc = accuracy.compare(table, pts, kit)
    assert [(n, k) for n, k, _, _ in acc.by_set] == [(name, 2) for name in accuracy.SETS]
    assert [a for _, _, a, _ in acc.by_set] == pytest.approx([0.04] * 4 + [0.05])
    assert [r for _, _, _, r in acc.by_set] == pytest.approx([0.04] * 4 + [0.05])
    assert acc.worst_point == pytest.approx((1.4, 0.2, 1.2, -0.05))
    assert acc.scope(accuracy.ALL_SCOPE).worst == pytest.approx(0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_accuracy_judges_threshold_at_the_lower_terminal(order):
    """Every point has one terminal below 0.5 V (where the fake conducts), the other above: all are
    above threshold, judged at the source (the lower of vs and vd, either way round)."""
    pts, kit, table = box(order)
    acc = accuracy.compare(table, pts, kit)
    above = acc.scope(accuracy.REGIONS[0]).n + acc.scope(accuracy.REGIONS[1]).n
    assert above == 10 and acc.scope(accuracy.REGIONS[2]).n == acc.scope(accuracy.REGIONS[3]).n == 0


def accuracy_with(worst: float, weak_rms: float) -> accuracy.Accuracy:
    stats = [accuracy.RegionStats(accuracy.ALL_SCOPE, 1, 0.0, 0.0, worst),
             accuracy.RegionStats(accuracy.REGIONS[2], 1, weak_rms, 0.0, 0.0)]
    return accuracy.Accuracy(NFET, stats, [], (0.0, 0.0, 0.0, 0.0))


@pytest.mark.parametrize("accs", both([accuracy_with(0.03, 0.02), accuracy_with(0.01, 0.04)]))
def test_devices_figure_is_the_worst_table(accs):
    assert accuracy.worst_over_tables(accs) == (0.03, 0.04)


# -- current floor (devices/sweep.py) -----------------------------------------------------------------
@pytest.mark.parametrize("scale", [(1.0, 5.0), (5.0, 1.0)])
def test_current_floor_is_the_largest_off_current_of_both_steps(scale):
    v = np.round(np.arange(-0.5, 2.31, 0.05), 10)
    gg, mm = np.meshgrid(v, v, indexing="ij")
    ii, jj = np.meshgrid(np.arange(v.size), np.arange(v.size), indexing="ij")
    off = (gg <= mm - OFF_MARGIN) & (mm >= FLOOR_VM[0]) & (mm <= FLOOR_VM[1])
    # 3e-18 A at the off nodes whose gate is 1 V below the channel, 1e-18 A at the others; on nodes 1 nA
    base = np.where(off, 1e-18 * (1 + 2 * (jj - ii == 20)), 1e-9)
    assert (off & (jj - ii == 20)).any() and (off & (jj - ii != 20)).any()
    chans = [s * base * np.where(gg > 1.0, -1, 1) for s in scale]
    assert current_floor(v, chans) == pytest.approx(15e-18, rel=1e-12, abs=0)


# -- trajectories (devices/trajectory.py) -------------------------------------------------------------
T = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])     # T_START = 20 ps: weights 0, 0, 5, 10, 5 ps
ROWS = np.arange(20.0).reshape(5, 4) / 10
INST = Instance("X0", NFET.device, "y", "a", "x", "vss", (), NFET)


def currents(mirror: bool):
    """Kit and table currents into drain and source. Errors |d|, |s| per row (A): (9e-6, 0) at weight 0,
    (1e-6, 3e-6), (4e-6, 2e-6), (5e-7, 5e-7); the kit's drain 1e-4 A, its source -2e-4 A. The junction-free
    kit differs by (2e-7, 0), (0, 5e-7), then 1e-8. ``mirror`` swaps drain and source."""
    kit_d, kit_s = np.full(5, 1e-4), np.full(5, -2e-4)
    err_d = np.array([9e-6, 0.0, 1e-6, 4e-6, 5e-7])
    err_s = np.array([0.0, 0.0, 3e-6, 2e-6, 5e-7])
    j_d = np.array([2e-7, 0.0, 1e-8, 1e-8, 1e-8])
    j_s = np.array([0.0, 5e-7, 1e-8, 1e-8, 1e-8])
    out = (kit_d, kit_s, kit_d + err_d, kit_s - err_s, kit_d - j_d, kit_s + j_s)
    if mirror:
        out = (out[1], out[0], out[3], out[2], out[5], out[4])
    return out


@pytest.mark.parametrize("mirror", [False, True])
def test_device_result_takes_the_larger_of_drain_and_source(mirror):
    kit_d, kit_s, tab_d, tab_s, zero_d, zero_s = currents(mirror)
    r = trajectory._device_result(INST, T, kit_d, kit_s, tab_d, tab_s, zero_d, zero_s, I_ON, ROWS)
    assert list(row_weights(T, trajectory.T_START) * 1e12) == pytest.approx([0, 0, 5, 10, 5])
    assert r.on.worst == pytest.approx(0.04)                                  # row 3's drain (or source)
    assert r.on.rms == pytest.approx(np.sqrt((5 * 0.03**2 + 10 * 0.04**2 + 5 * 0.005**2) / 20))
    assert r.worst_at == tuple(ROWS[3])
    # local: the drain's error over its 1e-4 A, the source's over its 2e-4 A (mirrored: the other way round)
    assert r.local.worst == pytest.approx(0.04)
    assert r.junction == pytest.approx(5e-3)                                  # 5e-7 A of 1e-4 A


@pytest.mark.parametrize("errs", both([9.0, 1.0, 2.0, 3.0]))
def test_error_stats_worst_is_the_largest_weighted_error(errs):
    w = np.array([1.0, 1.0, 1.0, 1.0])
    assert error_stats(np.array(errs), w).worst == 9.0


def device(name: str, worst: float, rms: float, local: float | None, at: float, junction: float = 1e-4):
    return DeviceResult(name, NFET, 2e-4, Stats(10, rms, worst), None if local is None else Stats(5, 0.0, local),
                        junction, (at, at, at, at))


def swing(devices, junction_implied: float, side: str = "B=1") -> SwingResult:
    return SwingResult(Case("nokit_cell", "A", Edge.RISE, Edge.FALL, side, True), 50e-12, (0.0, 1e-10),
                       OutputResult("Y", 0.001, 0.001, junction_implied, Stats(1, 0.0, 0.0)), (), tuple(devices),
                       "runs/nokit/trajectory.sp")


@pytest.mark.parametrize("order", [0, 1])
def test_trajectory_section_reports_the_worst_device_and_run(order):
    """Two runs of one cell: X1 worst 2 % (local 5 %) in the first, worst 1 % but rms 0.6 % and local 7 %
    in the second; X2 worst 3 %, local 1 %. Junction 7e-4 and implied junction change 0.4 % at most."""
    runs = [swing([device("X1", 0.02, 0.004, 0.05, 1.0, 3e-4), device("X2", 0.03, 0.001, 0.01, 3.0)], -0.004),
            swing([device("X1", 0.01, 0.006, 0.07, 2.0, 7e-4), device("X2", 0.03, 0.001, None, 3.0)], 0.001, "B=0")]
    offs = [OffResult(Case("tg", "in", Edge.RISE, Edge.RISE, "gate off", False), 1e-9, 1e-7, 1.1e-7, 0.0,
                      (device("Xn", 0.002, 0.0, None, 0.0), device("Xp", 0.005, 0.0, None, 0.0)), "d.sp")]
    if order:
        runs = [swing(r.devices[::-1], r.output.junction_implied, r.case.side) for r in runs[::-1]]
        offs = [OffResult(o.case, o.duration, o.drift_kit, o.drift_table, o.drift_sim, o.devices[::-1], o.deck)
                for o in offs]
    text = "\n".join(format_section(runs + offs))
    b1 = next(x for x in text.splitlines() if "(B=1)" in x)
    assert "| 3.00 % of I_on (X2); 5.00 % local (X1) |" in b1
    assert "| 0.005 |" in text                                           # the off run's worst device
    x1 = next(x for x in text.splitlines() if x.startswith("| nokit_cell | X1 |"))
    assert x1.endswith("| 0.60 | 2.00 | (1.000, 1.000, 1.000, 1.000) | 7.00 |")
    assert "by at most 0.0007 of the device's on-current" in text
    assert "change the implied delay by at most 0.4 % of the delay" in text


# The output node y is driven by X0 (from the internal node x) and X2; x by X0 and X1.
TS = np.linspace(0.0, 200e-12, 201)
G_LIN = 1e-4   # S


class LinearTable:
    """Current into the drain G (vd - vs): the fake table of every device."""

    def drain_current(self, vd, vg, vs, vb):
        return G_LIN * (np.asarray(vd, float) - np.asarray(vs, float))

    def source_current(self, vd, vg, vs, vb):
        return -self.drain_current(vd, vg, vs, vb)


def swing_run(order: int):
    mk = lambda name, d, s: Instance(name, NFET.device, d, "a", s, "vss", (), NFET)  # noqa: E731
    insts = (mk("X0", "y", "x"), mk("X1", "x", "vss"), mk("X2", "y", "vss"))
    insts = insts if order == 0 else insts[::-1]
    c = Circuit("nokit_cell", insts, (), "y", ("x",), "nokit.spice")
    va = np.interp(TS, [20e-12, 100e-12], [0.0, 1.8])
    vy = np.interp(TS, [40e-12, 140e-12], [1.8, 0.0])
    volts = {"a": va, "y": vy, "x": 0.5 * vy, "vss": np.zeros_like(TS)}
    rows = {i.name: np.stack([volts[n] for n in i.terminals], axis=1) for i in insts}
    tables = {NFET: LinearTable()}
    tab_t = trajectory._table_terms(tables, insts, rows)
    delta = np.where((TS >= 50e-12) & (TS <= 70e-12), 1e-6, 0.25e-6)   # the kit's X1 drain current is higher
    kit_t = [(n, d + (delta if n == "X1" else 1e-6 if n == "X2" else 0.0), s) for n, d, s in tab_t]
    i_on = {"X0": 2e-4, "X1": 1e-4, "X2": 4e-4}
    devs = [device(i.name, 0.0, 0.0, None, 0.0) for i in insts]
    devs = [DeviceResult(d.instance, d.spec, i_on[d.instance], d.on, d.local, d.junction, d.worst_at) for d in devs]
    case = Case("nokit_cell", "a", Edge.RISE, Edge.FALL, "", True)
    traj = Trajectory(TS, volts, "runs/nokit/trajectory.sp", False)
    return trajectory._swing(case, c, traj, devs, kit_t, tab_t, kit_t, tables, rows, 1.8, Thresholds())


@pytest.mark.parametrize("order", [0, 1])
def test_swing_relates_node_errors_to_the_largest_on_current_and_reports_the_largest_shift(order):
    """x: net error 1 uA at most against X0's 2e-4 A (the larger of X0, X1); the table moves it by
    1 uA / (2 G) = 5 mV at most. y: net error 1 uA against X2's 4e-4 A (the larger of X0, X2)."""
    r = swing_run(order)
    assert r.window == pytest.approx((41e-12, 90e-12), rel=1e-6, abs=0)        # the output's 1 % departure, then its 50 %
    (x,) = r.internal
    assert x.net.worst == pytest.approx(1e-6 / 2e-4, rel=1e-9)
    assert x.shift == pytest.approx(1e-6 / (2 * G_LIN), rel=1e-6)
    assert r.output.net.worst == pytest.approx(1e-6 / 4e-4, rel=1e-9)


# -- reports/cells.md and the verify report (report.py, verify/stage.py) ---------------------------
def jcheck(entry, where, ratio, passed=True):
    return {"entry": entry, "where": where, "ratio": ratio, "passed": passed}


@pytest.mark.parametrize("checks", both([jcheck("cell_rise", "A->Y", 0.25), jcheck("cell_rise", "B->Y", 0.76),
                                         jcheck("max_transition", "A", 0.4), jcheck("max_transition", "B", 0.1)]))
def test_cells_report_names_the_worst_of_each_entry(checks):
    worst = report.worst_per_entry(checks + [jcheck("timing_sense", "A->Y", None)])
    assert worst == {"cell_rise": "0.76 (B->Y)", "timing_sense": "matches", "max_transition": "0.40 (A)"}


@pytest.mark.parametrize("checks", both([check(0.3, "A", "max_transition"), check(0.7, "A", "max_transition")]))
def test_verify_report_keeps_the_worst_check_of_each_place(checks):
    assert worst_per_place(checks)["A:max_transition"]["ratio"] == 0.7


@pytest.mark.parametrize("labelled", both([("inv cell_rise", check(0.3)), ("inv cell_fall", check(0.8)),
                                           ("inv timing_sense", check(None))]))
def test_verify_figure_is_the_largest_ratio(labelled):
    assert worst_numeric(labelled) == (0.8, "inv cell_fall")
    assert worst_numeric(labelled, (0.9, "nand cell_rise")) == (0.9, "nand cell_rise")


# -- rings and SDF -------------------------------------------------------------------------------------
def ring(f_sta: float, stages: int) -> RingComparison:
    return RingComparison("bw_inv_1", stages, 1e9, f_sta, "n.spice", {})


@pytest.mark.parametrize("rings", both([ring(1.03e9, 5), ring(0.92e9, 7)]))
def test_ring_figure_is_the_ring_farthest_off(rings):
    w = worst_ring(rings)
    assert (w.stages, w.error) == (7, pytest.approx(-0.08))


@pytest.mark.parametrize("delays, ok", [((30e-12, 20e-12), True), ((30e-12, 0.0), False), ((0.0, 30e-12), False),
                                        ((-1e-12, 30e-12), False)])
def test_sdf_check_judges_the_lesser_of_rise_and_fall(delays, ok):
    paths = {("x0", "A", "Y"): (25e-12, 26e-12), ("x1", "A", "Y"): delays}
    if ok:
        check_iopaths(paths, ["x0", "x1"], "A", "Y", "ring5_open.sdf")
    else:
        with pytest.raises(CheckError, match="ring5_open.sdf: IOPATH A -> Y of x1 is"):
            check_iopaths(paths, ["x0", "x1"], "A", "Y", "ring5_open.sdf")


# -- what a missing crossing reached (measure.py) and the peer histogram's range (verify/peer.py) -----
@pytest.mark.parametrize("edge, shape, reached", [
    (Edge.RISE, [0.0, 0.6, 0.2, 0.4], 0.6),     # the highest, before a lower end
    (Edge.RISE, [0.0, 0.2, 0.1, 0.7], 0.7),     # ... or at the end
    (Edge.FALL, [1.8, 1.2, 1.6, 1.4], 1.2),     # the lowest
    (Edge.FALL, [1.8, 1.6, 1.7, 1.1], 1.1),
])
def test_missing_crossing_reports_the_extreme_reached(edge, shape, reached):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(CrossingError) as err:
        crossing_time(t, np.array(shape), 0.9, edge)
    assert err.value.reached == reached


@pytest.mark.parametrize("values, half", [([-70.0, 3.0], 70.0), ([3.0, -70.0], 70.0), ([2.0, -1.0], 30.0)])
def test_peer_histogram_spans_the_largest_value(values, half):
    edges = bin_edges(values)
    assert (edges[0], edges[-1]) == (-half, half)
