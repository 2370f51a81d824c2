"""Just past and just inside each bar, on synthetic values (no tool runs): the kit-peer medians, the
OpenSTA ring bar, the pin capacitances (the mean too), max_transition and max_capacitance, the axis
tolerance of the Liberty reader and the symmetry bench's independent checks.

Each bar fails a value 2 % past it (so a bar widened by 5 % lets the value through and the case
fails: tests/test_widen_bars.py applies that widening to a copy of the code) and 10 % past it
(5.5 % on a 5 % bar), on each side, and passes a value 2 % inside it.
"""
import re

import numpy as np
import pytest

from benchwire.characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS
from benchwire.liberty.header import LibertyError
from benchwire.liberty import reader
from benchwire.liberty.reader import read_arc_tables, same_axis
from benchwire.ring import stage as ring_stage
from benchwire.ring.stage import RingComparison
from benchwire.symmetry import crosscheck
from benchwire.symmetry.crosscheck import fit_verdict, lsq_verdict, op_verdict, transient_verdict, worst_deviation
from benchwire.verify import entries, peer
from benchwire.verify.compare import Comparison
from benchwire.verify.entries import check_limit, check_pin_caps
from benchwire.verify.peer import PeerError, median_abs
from benchwire.verify.stage import peer_verdicts

#: Multiples of a bar: failing (2 % past: inside a 5 % widening; and 10 % past) and passing (2 % inside).
PAST = (1.02, 1.10)
INSIDE = 0.98
FACTORS = [(f, False) for f in PAST] + [(INSIDE, True)]
SIDES = {"high": +1, "low": -1}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
T, L = np.array(DEFAULT_TRANSITIONS), np.array(DEFAULT_LOADS)

# The bars as stated (the specification's, and the code's own for its second computations). The cases
# are built on these numbers, never on the code's constants, so a widened constant lets a case through.
PEER_BARS = {"extracted": 0.10, "plain": 0.25}
RING_TOL, PIN_CAP_TOL, LIMIT_PRECISION, AXIS_RTOL = 0.10, 0.05, 1e-6, 1e-6
LSQ_TOL, TRAN_TOL, GUMMEL_OP_TOL, FIT_REL, FIT_ABS = 1e-6, 0.01, 0.02, 0.2, 0.002
#: Table tolerance at a limit point: 5 % of the value or 2 ps, whichever is larger.
REL_TOL, ABS_TOL = 0.05, 2e-12


def tolerance(measured: float) -> float:
    return max(REL_TOL * abs(measured), ABS_TOL)


def test_bars_are_the_ones_these_cases_are_built_on():
    """The code's bars are the stated ones (the cases below are built on the stated ones)."""
    assert peer.PEER_BARS == PEER_BARS
    assert (ring_stage.TOLERANCE, entries.PIN_CAP_TOL, entries.LIMIT_PRECISION, reader.AXIS_RTOL) == (
        RING_TOL, PIN_CAP_TOL, LIMIT_PRECISION, AXIS_RTOL)
    assert (crosscheck.LSQ_TOL, crosscheck.TRAN_TOL, crosscheck.GUMMEL_OP_TOL, crosscheck.FIT_REL,
            crosscheck.FIT_ABS) == (LSQ_TOL, TRAN_TOL, GUMMEL_OP_TOL, FIT_REL, FIT_ABS)


# ----------------------------------------------------------------------------- kit-peer medians


def peer_errors_with_median(table: str, median: float, sign: int) -> list[PeerError]:
    """12 errors of the four tables (3 points each) whose median |error| is ``median``, carried by
    ``table``'s three errors (all of sign ``sign``); the other tables' errors lie on both sides of it."""
    kit = 100e-12
    others = [t for t in TABLES if t != table]
    rel = {table: [sign * median] * 3}
    low, high = [0.3 * median] * 4, [3.0 * median] * 5
    spread = low + high
    for k, t in enumerate(others):
        rel[t] = [(-1) ** (k + j) * spread[3 * k + j] for j in range(3)]
    return [PeerError(t, 10e-12 * (j + 1), 1e-15 * (j + 1), kit * (1 + e), kit) for t in TABLES
            for j, e in enumerate(rel[t])]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_peer_median_just_past_and_just_inside(kind, table, side, factor, passes):
    """Own cell faster (low) or slower (high) than the kit's tables, the median carried by delay or
    transition, rise or fall: a median past the bar of its netlist kind fails."""
    errs = peer_errors_with_median(table, factor * PEER_BARS[kind], SIDES[side])
    assert peer_verdicts({kind: median_abs(errs)}) == {kind: "pass" if passes else "fail"}
    assert median_abs(errs) == pytest.approx(factor * PEER_BARS[kind], rel=1e-9)


def test_the_kit_netlist_median_has_no_bar():
    assert peer_verdicts({"kit netlist": 10.0}) == {}


# ----------------------------------------------------------------------------- OpenSTA ring


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_ring_bar_just_past_and_just_inside(side, factor, passes):
    """OpenSTA's frequency above (high) or below (low) ngspice's by the bar times ``factor``."""
    f_spice = 3.21e9
    r = RingComparison("bw_inv_1", 5, f_spice, f_spice * (1 + SIDES[side] * factor * RING_TOL), "n", {})
    assert r.ok is passes
    assert r.error == pytest.approx(SIDES[side] * factor * RING_TOL, rel=1e-9)


# ----------------------------------------------------------------------------- pin capacitances

MEASURED_CAPS = {"rise_capacitance": 2.2e-15, "fall_capacitance": 2.0e-15}
MEAN = 2.1e-15


@pytest.mark.parametrize("key", ["rise_capacitance", "fall_capacitance", "capacitance"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_pin_capacitance_just_past_and_just_inside(key, side, factor, passes):
    """The declared rise, fall or mean capacitance off its measured value by the bar times ``factor``;
    the other two entries exact (the mean against the mean of the measured rise and fall)."""
    declared = {**MEASURED_CAPS, "capacitance": MEAN}
    declared[key] *= 1 + SIDES[side] * factor * PIN_CAP_TOL
    checks = {c.entry: c for c in check_pin_caps("A", declared, MEASURED_CAPS)}
    assert checks[key].passed is passes
    assert checks[key].ratio == pytest.approx(factor, rel=1e-9)
    assert all(c.passed for k, c in checks.items() if k != key)


# ----------------------------------------------------------------------------- max_transition, max_capacitance

#: A limit point's comparison well within the table tolerance.
AT_LIMIT = [Comparison("cell_fall", 1.5e-9, 0.19e-12, 100e-12, 101e-12, tolerance(100e-12))]


@pytest.mark.parametrize("entry, edge", [("max_transition", T[-1]), ("max_capacitance", L[-1])])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_limit_against_the_grid_edge_just_past_and_just_inside(entry, edge, side, factor, passes):
    """A declared limit beyond (high) or short of (low) the grid's last index by the precision times
    ``factor``."""
    declared = edge * (1 + SIDES[side] * factor * LIMIT_PRECISION)
    c = check_limit(entry, "A", declared, edge, AT_LIMIT)
    assert c.passed is passes
    assert c.ratio == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize("entry", ["max_transition", "max_capacitance"])
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", ["relative", "2 ps"])
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_limit_against_ngspice_at_the_limit_just_past_and_just_inside(entry, table, side, term, factor, passes):
    """The tables off the direct run at a limit point by the table tolerance (5 % of the value, or
    2 ps below 40 ps) times ``factor``, above or below: the limit's check fails with it."""
    measured = 200e-12 if term == "relative" else 20e-12
    tol = tolerance(measured)
    assert tol == (0.05 * measured if term == "relative" else 2e-12)
    c = Comparison(table, 1.5e-9, 0.19e-12, measured, measured + SIDES[side] * factor * tol, tol)
    edge = T[-1] if entry == "max_transition" else L[-1]
    check = check_limit(entry, "A", edge, edge, AT_LIMIT + [c])
    assert check.passed is passes
    assert check.ratio == pytest.approx(factor, rel=1e-9)


# ----------------------------------------------------------------------------- axis tolerance


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("knot", [0, 5, 11])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_axis_tolerance_just_past_and_just_inside(axis, knot, side, factor, passes):
    """One knot of twelve off by the tolerance times ``factor``, up or down (relative to the larger knot,
    as the check measures it): the axes differ past it, are the same inside it."""
    a = T if axis == "index_1" else L
    b = a.copy()
    rel = factor * AXIS_RTOL
    # |a - b| = rel * max(a, b) on either side
    b[knot] = a[knot] / (1 - rel) if SIDES[side] > 0 else a[knot] * (1 - rel)
    assert same_axis(a, b) is passes
    assert same_axis(b, a) is passes


def _edit_knot(text: str, cell: str, table: str, axis: str, knot: int, scale: float) -> str:
    """``text`` with knot ``knot`` of ``axis`` of the first ``table`` of ``cell`` scaled (12 digits)."""
    start = text.index(f"cell ({cell})")
    at = text.index(f"{table} (", start)
    m = re.compile(axis + r' \("([^"]*)"\);').search(text, at)
    vals = [float(v) for v in m.group(1).split(",")]
    vals[knot] *= scale
    new = ", ".join(f"{v:.12g}" for v in vals)
    return text[:m.start(1)] + new + text[m.end(1):]


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", [(PAST[0], False), (INSIDE, True)])
def test_reader_refuses_one_knot_of_one_table_just_past(tmp_path, root, axis, side, factor, passes):
    """In a copy of the committed Liberty, one knot of bw_inv_1's fall_transition axis moved by the axis
    tolerance times ``factor``: the reader names the table past it and reads the arc inside it."""
    text = (root / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib").read_text()
    rel = factor * AXIS_RTOL
    scale = 1 / (1 - rel) if SIDES[side] > 0 else 1 - rel
    path = tmp_path / "knot.lib"
    path.write_text(_edit_knot(text, "bw_inv_1", "fall_transition", axis, 6, scale))
    if passes:
        got = read_arc_tables(path, "bw_inv_1", "A", "Y")
        assert got["fall_transition"].shape == (got["index_1"].size, L.size)
    else:
        with pytest.raises(LibertyError, match="cell bw_inv_1 pin Y arc A fall_transition has axes unlike the "
                                               "arc's cell_rise"):
            read_arc_tables(path, "bw_inv_1", "A", "Y")


# ----------------------------------------------------------------------------- symmetry bench's independent checks


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_fft_against_least_squares_just_past_and_just_inside(which, side, factor, passes):
    """Least-squares harmonics above or below the FFT's at one amplitude and harmonic (the figure of
    one result); then that result among three, the others well inside: the check names it."""
    mags = np.array([[1e-4, 2e-6, 3e-8], [2e-4, 4e-6, 9e-8]])
    lsq = mags.copy()
    lsq[1, 2] *= 1 + SIDES[side] * factor * LSQ_TOL
    err, k = worst_deviation(lsq, mags)
    errors = {"kit +1.8 V": 0.5 * LSQ_TOL, "table +1.8 V": 0.1 * LSQ_TOL, "kit +1.5 V": 0.2 * LSQ_TOL}
    name = list(errors)[which]
    errors[name] = err
    v = lsq_verdict(errors)
    assert v.ok is passes and v.where == name
    assert k == 5 and err == pytest.approx(factor * LSQ_TOL, rel=1e-6)


@pytest.mark.parametrize("harmonic", [0, 1, 2])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_transient_against_quasi_static_just_past_and_just_inside(harmonic, side, factor, passes):
    """One harmonic of the ngspice transient above or below the quasi-static one; the others equal."""
    qs = np.array([1.2e-4, 3.4e-6, 5.6e-8])
    tr = qs.copy()
    tr[harmonic] *= 1 + SIDES[side] * factor * TRAN_TOL
    v = transient_verdict(tr, qs)
    assert v.ok is passes and v.where == f"H{harmonic + 1}"
    assert v.worst == pytest.approx(factor * TRAN_TOL, rel=1e-9)


@pytest.mark.parametrize("item", [(0, 0, "0+ at h"), (0, 1, "0- at h"), (1, 0, "0+ at h/2"), (1, 1, "0- at h/2")],
                         ids=lambda i: i[2])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_operating_points_against_the_sweep_just_past_and_just_inside(item, side, factor, passes):
    """One of the four one-sided limits from operating points above or below the sweep's; the rest equal."""
    d2_max = 3e-2
    sweep = ((4e-4, -4e-4), (5e-4, -5e-4))
    op = [list(s) for s in sweep]
    step, k, name = item
    op[step][k] += SIDES[side] * factor * GUMMEL_OP_TOL * d2_max
    v = op_verdict(op, sweep, d2_max)
    assert v.ok is passes and v.where == name
    assert v.worst == pytest.approx(factor * GUMMEL_OP_TOL, rel=1e-9)


@pytest.mark.parametrize("term, ratio", [("relative", 0.05), ("absolute", 0.003)])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_polynomial_fit_against_converged_ratio_just_past_and_just_inside(term, ratio, side, factor, passes):
    """The fitted Gummel ratio above or below the converged one by its allowance times ``factor``: 20 % of
    the ratio (ratio 5 %) or 0.2 % (ratio 0.3 %, where 20 % of it is less)."""
    allowed = FIT_REL * ratio if term == "relative" else FIT_ABS
    assert allowed == max(FIT_REL * ratio, FIT_ABS)
    v = fit_verdict(ratio + SIDES[side] * factor * allowed, ratio)
    assert v.ok is passes
    assert v.worst == pytest.approx(factor, rel=1e-9)


def test_a_figure_that_is_not_a_number_fails_every_check():
    nan = float("nan")
    assert not lsq_verdict({"kit": 0.0, "table": nan}).ok
    assert not transient_verdict(np.array([1.0, nan, 1.0]), np.ones(3)).ok
    assert not op_verdict(((nan, 0.0), (0.0, 0.0)), ((0.0, 0.0), (0.0, 0.0)), 1.0).ok
    assert not fit_verdict(nan, 0.01).ok
    assert worst_deviation([1.0, 1.0], [1.0, 0.0])[1] == 1
