"""Verify has no blind spots: a held-out point in every grid cell of every arc, every value finite and of
its sign, axes compared relatively, no cell, pin or timing group written twice, every table
non-decreasing in load; and planted faults where the old 12-point scheme never looked, each caught."""
import math
import re

import numpy as np
import pytest

from benchwire.cells import CELLS
from benchwire.characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS
from benchwire.liberty.header import LibertyError
from benchwire.liberty.reader import (AXIS_RTOL, cell_text, read_arc_tables, read_pin_attrs, read_pin_caps,
                                      same_axis)
from benchwire.liberty.stage import liberty_path
from benchwire.verify.compare import MARGIN, SEED, Comparison, grid_cell_points, median_abs_rel, worst_by_table
from benchwire.verify.entries import MONOTONE_REL, check_monotone, table_checks
from benchwire.verify.stage import verify_cell
import faults
from conftest import held_out_points

T, L = np.array(DEFAULT_TRANSITIONS), np.array(DEFAULT_LOADS)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIMITS = {"max_transition", "max_capacitance"}
#: The old scheme: 12 points per arc, one seed for every arc.
OLD_SEED, OLD_N = 20261216, 12


def grid_position(index, x: float) -> float:
    """Position of ``x`` on a log-spaced axis in grid steps (knot k at k)."""
    return float(np.interp(np.log(x), np.log(index), np.arange(len(index))))


# ------------------------------------------------------------------ coverage (no ngspice)


def test_one_point_strictly_inside_every_grid_cell_of_every_arc():
    """All 143 grid cells of the 14 x 12 grid get exactly one point per arc, strictly inside the cell
    (MARGIN of its log width clear of each grid line), drawn afresh for each arc and grid cell, and the
    same on every call."""
    arcs = [(name, a.label) for name, c in CELLS.items() for a in c.arcs
            if a.timing_type.value != "three_state_disable"]             # a disable table has no load axis
    n_cells = (T.size - 1) * (L.size - 1)
    assert (T.size, L.size, n_cells) == (14, 12, 143)
    seen = set()
    for cell, arc in arcs:
        pts = grid_cell_points(T, L, cell, arc)
        assert sorted(pts) == [(i, j) for i in range(T.size - 1) for j in range(L.size - 1)]
        offsets = set()
        for (i, j), (tr, ld) in pts.items():
            u1, u2 = grid_position(T, tr) - i, grid_position(L, ld) - j
            assert MARGIN - 1e-9 <= u1 <= 1 - MARGIN + 1e-9 and MARGIN - 1e-9 <= u2 <= 1 - MARGIN + 1e-9, (i, j)
            offsets.add((round(u1, 6), round(u2, 6)))
        assert len(offsets) == n_cells                   # a draw of its own in every grid cell
        assert pts == grid_cell_points(T, L, cell, arc)  # fixed seeds
        seen |= set(pts.values())
    assert len(seen) == n_cells * len(arcs)              # no two arcs share a point
    assert MARGIN == 0.1 and SEED == OLD_SEED


def test_every_knot_is_a_corner_of_a_checked_grid_cell_the_old_scheme_left_most_alone():
    """With a point in every grid cell, all 168 knots are next to a check; the 12 shared points of the
    old scheme are in grid cells touching only 44 knots (43 on the 12 x 12 grid)."""
    def touched(points):
        out = set()
        for tr, ld in points:
            i, j = int(grid_position(T, tr)), int(grid_position(L, ld))
            out |= {(i + a, j + b) for a in (0, 1) for b in (0, 1)}
        return out

    assert len(touched(grid_cell_points(T, L, "bw_inv_1", "A->Y").values())) == T.size * L.size == 168
    assert len(touched(held_out_points(T, L, OLD_N, OLD_SEED))) == 44


# ------------------------------------------------------------------ monotone in load (no ngspice)


def rising_table() -> np.ndarray:
    """A 4 x 5 delay table rising in load at every transition, negative at the slowest ramp's smallest loads."""
    return np.array([[20, 30, 50, 90, 170], [25, 36, 57, 98, 180], [10, 22, 45, 88, 172],
                     [-30, -12, 15, 60, 150]], float) * 1e-12


@pytest.mark.parametrize("fall, passes", [(1.1, False), (0.9, True)])
def test_monotone_check_just_past_and_just_inside(fall, passes):
    """A knot below its smaller-load neighbour by 1.1 x MONOTONE_REL of the value fails, 0.9 x passes;
    the figure is that fall, where it is."""
    i1, i2 = np.geomspace(5e-12, 1.5e-9, 4), np.geomspace(0.5e-15, 0.19e-12, 5)
    v = rising_table()
    v[2, 3] = v[2, 2] * (1 - fall * MONOTONE_REL)
    c = check_monotone(v, i1, i2, "cell_fall", "A->Y")
    assert (c.entry, c.where, c.passed) == ("cell_fall monotone in load", "A->Y", passes)
    assert c.ratio == pytest.approx(fall, rel=1e-6)
    assert (c.liberty, c.measured) == (v[2, 3], v[2, 2])
    assert f"transition {i1[2]:.4g} s, load {i2[2]:.4g} -> {i2[3]:.4g} F" in c.detail


def test_monotone_check_passes_rising_tables_and_fails_a_knot_x10_or_nan():
    """Rising tables pass with ratio 0 (negative delays included); a knot x 10 and a NaN knot fail."""
    i1, i2 = np.geomspace(5e-12, 1.5e-9, 4), np.geomspace(0.5e-15, 0.19e-12, 5)
    ok = check_monotone(rising_table(), i1, i2, "cell_fall", "A->Y")
    assert ok.passed and ok.ratio == 0.0 and "nothing falls" in ok.detail
    x10 = rising_table()
    x10[1, 2] *= 10
    bad = check_monotone(x10, i1, i2, "cell_fall", "A->Y")
    assert not bad.passed and bad.ratio == pytest.approx((570 - 98) / 570 / MONOTONE_REL)
    nan = rising_table()
    nan[3, 1] = np.nan
    c = check_monotone(nan, i1, i2, "cell_fall", "A->Y")
    assert not c.passed and c.ratio == math.inf


# ------------------------------------------------------------------ NaN in a comparison (no ngspice)


@pytest.mark.parametrize("field", ["predicted", "measured"])
def test_a_nan_comparison_is_the_worst_and_fails(field):
    """A NaN table value or measurement is an infinite ratio: the worst of its table, failed; the
    median |error| stays a number."""
    good = Comparison("cell_fall", 1e-10, 1e-14, 100e-12, 101e-12, 5e-12)
    args = dict(table="cell_fall", transition=2e-10, load=2e-14, measured=120e-12, predicted=121e-12,
                tolerance=6e-12)
    args[field] = float("nan")
    if field == "measured":
        args["tolerance"] = float("nan")
    bad = Comparison(**args)
    for comps in ([good, bad], [bad, good]):
        (check,) = table_checks(comps, "A->Y", "x")
        assert check.ratio == math.inf and not check.passed
        assert worst_by_table(comps)["cell_fall"] is bad
        assert not math.isnan(median_abs_rel(comps))
    assert median_abs_rel([good, bad, good]) == pytest.approx(0.01)


# ------------------------------------------------------------------ reader (no ngspice)


@pytest.fixture(scope="module")
def committed(root) -> str:
    return liberty_path(root, "sky130A").read_text()


def write(tmp_path, text: str, name: str = "mutated.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def line_of(text: str, needle: str, start: int = 0) -> int:
    return text.count("\n", 0, text.index(needle, start)) + 1


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("token", ["nan", "inf", "-inf", "NaN"])
def test_a_value_that_is_not_finite_is_an_error_at_its_line(tmp_path, committed, table, token):
    text = faults.edit_knot(committed, "bw_inv_1", "A", "Y", table, 4, 7, lambda s: token)
    path = write(tmp_path, text)
    line = line_of(text, f", {token},")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: cell bw_inv_1 pin Y arc A {table}: value at "
                                                     f"index_1 4, index_2 7: ") + r".*not a finite number"):
        read_arc_tables(path, "bw_inv_1", "A", "Y")


@pytest.mark.parametrize("table, delay", [("rise_transition", "cell_rise"), ("fall_transition", "cell_fall")])
@pytest.mark.parametrize("value", ["-0.01", "0"])
def test_a_transition_not_above_zero_is_an_error_a_negative_delay_is_not(tmp_path, committed, table, delay, value):
    """A transition knot <= 0 is an error at its line. The same knot of the delay table of that edge made
    negative reads back as it is: a delay may be negative (an input ramp much slower than the output; the
    committed bw_inv_4 cell_fall reaches -40 ps), so verify must catch it by value."""
    text = faults.edit_knot(committed, "bw_nand2_1", "B", "Y", table, 6, 3, lambda s: value)
    path = write(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line_of(text, f', {value},')}: cell bw_nand2_1 pin Y "
                                                     f"arc B {table}: value at index_1 6, index_2 3: ")
                       + r".* is not > 0 \(a transition\)"):
        read_arc_tables(path, "bw_nand2_1", "B", "Y")
    own = write(tmp_path, committed, "own.lib")
    assert -40.5e-12 < read_arc_tables(own, "bw_inv_4", "A", "Y")["cell_fall"].min() < -39.5e-12
    before = read_arc_tables(own, "bw_nand2_1", "B", "Y")[delay][6, 3]
    text = faults.edit_knot(committed, "bw_nand2_1", "B", "Y", delay, 6, 3, lambda s: f"{-float(s):.7g}")
    assert read_arc_tables(write(tmp_path, text, "negative.lib"), "bw_nand2_1", "B", "Y")[delay][6, 3] == -before < 0


@pytest.mark.parametrize("axis, edit, why", [
    ("index_1", lambda s: "-0.005" if s == "0.005" else s, "holds -0.005, not > 0"),
    ("index_2", lambda s: "0" if s == "0.0005" else s, "holds 0, not > 0"),
    ("index_2", lambda s: "0.0004" if s == "0.0008580168" else s, "is not increasing (0.0005 then 0.0004)"),
    ("index_1", lambda s: "nan" if s == "1.5" else s, "holds nan, not a finite number"),
])
def test_an_axis_not_positive_and_increasing_is_an_error(tmp_path, committed, axis, edit, why):
    g = committed.index("cell_fall", committed.index("cell (bw_inv_2)"))
    a0 = committed.index(axis, g)
    a1 = committed.index(";", a0)
    text = committed[:a0] + re.sub(r'[^\s,"()]+', lambda m: edit(m.group(0)) if m.start() > len(axis) else m.group(0),
                                   committed[a0:a1]) + committed[a1:]
    path = write(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line_of(text, axis, g)}: cell bw_inv_2 pin Y arc A "
                                                     f"cell_fall: ") + ".*" + re.escape(why)):
        read_arc_tables(path, "bw_inv_2", "A", "Y")


def test_axes_compared_relatively():
    """Axes 1e-3 apart (relative) differ, though the default absolute tolerance of np.allclose (1e-8)
    calls any two axes in seconds or farads equal; equal axes, and 7-digit rounding, are the same."""
    for axis in (T, L):
        assert np.allclose(axis, axis * (1 + 1e-3)) and np.allclose(axis, axis[::-1])   # the old blind spot
        assert not same_axis(axis, axis * (1 + 1e-3))
        assert not same_axis(axis, axis * (1 - 1e-3))
        assert same_axis(axis, axis.copy())
        assert same_axis(axis, np.array([float(f"{x:.7g}") for x in axis]))
        assert not same_axis(axis, axis[:-1])
    assert not same_axis(T, L) and AXIS_RTOL == 1e-6


@pytest.mark.parametrize("mutate, table", [
    (lambda t: faults.scale_axis(t, "bw_nor2_1", "A", "Y", "fall_transition", "index_2", 1 + 1e-3), "fall_transition"),
    (lambda t: faults.scale_axis(t, "bw_nor2_1", "A", "Y", "cell_fall", "index_1", 1 - 1e-3), "cell_fall"),
    (lambda t: faults.swap_axes(t, "bw_nor2_1", "A", "Y", "rise_transition"), "rise_transition"),
], ids=["index_2_x1.001", "index_1_x0.999", "swapped"])
def test_a_table_with_axes_unlike_its_arcs_is_an_error(tmp_path, committed, mutate, table):
    text = mutate(committed)
    path = write(tmp_path, text)
    g = text.index(f"{table} (", text.index("related_pin", text.index("cell (bw_nor2_1)")))
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line_of(text, table, g)}: cell bw_nor2_1 pin Y arc A "
                                                     f"{table} has axes unlike the arc's cell_rise")):
        read_arc_tables(path, "bw_nor2_1", "A", "Y")


def test_a_template_declaring_other_variables_is_an_error(tmp_path, committed):
    template = re.search(r"lu_table_template\s*\(\s*(bw_del_\d+x\d+)\s*\)", committed).group(1)
    text = faults.set_template_variables(committed, template, "total_output_net_capacitance",
                                         "input_net_transition")
    path = write(tmp_path, text)
    line = line_of(text, "lu_table_template")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: cell bw_inv_1 pin Y arc A cell_rise: template "
                                                     f"{template} declares variables")):
        read_arc_tables(path, "bw_inv_1", "A", "Y")


def test_a_cell_written_twice_is_an_error_at_the_second_copy(tmp_path, committed):
    text = faults.duplicate_cell(committed, "bw_nand2_1", 2.0)
    path = write(tmp_path, text)
    first = line_of(text, "cell (bw_nand2_1)")
    second = line_of(text, "cell (bw_nand2_1)", text.index("cell (bw_nand2_1)") + 1)
    msg = re.escape(f"{path}:{second}: cell bw_nand2_1 is defined twice (first at line {first})")
    for read in (lambda: read_arc_tables(path, "bw_nand2_1", "B", "Y"), lambda: read_pin_attrs(path, "bw_nand2_1"),
                 lambda: read_pin_caps(path, "bw_nand2_1"), lambda: cell_text(path, "bw_nand2_1")):
        with pytest.raises(LibertyError, match=msg):
            read()
    assert read_arc_tables(path, "bw_inv_1", "A", "Y")["timing_sense"] == "negative_unate"   # others read


def test_a_pin_written_twice_is_an_error_at_the_second_copy(tmp_path, committed):
    text = faults.duplicate_pin(committed, "bw_nor2_1", "Y")
    path = write(tmp_path, text)
    c = text.index("cell (bw_nor2_1)")
    first = line_of(text, "pin (Y)", c)
    second = line_of(text, "pin (Y)", text.index("pin (Y)", c) + 1)
    for read in (lambda: read_arc_tables(path, "bw_nor2_1", "A", "Y"), lambda: read_pin_attrs(path, "bw_nor2_1")):
        with pytest.raises(LibertyError, match=re.escape(f"{path}:{second}: cell bw_nor2_1 pin Y is defined twice "
                                                         f"(first at line {first})")):
            read()


def test_a_timing_group_written_twice_is_an_error_groups_differing_in_sense_or_when_are_not(tmp_path, committed):
    """The same (related_pin, timing_type, timing_sense, when) twice in a pin is an error at the second
    group's line. A MUX2's two S->X groups differ in timing_sense, state-dependent groups in ``when``:
    both legal, and the arc reads as its first group."""
    text = faults.duplicate_timing(committed, "bw_nand2_1", "B", "Y")
    path = write(tmp_path, text)
    rp = text.index('related_pin : "B"', text.index("cell (bw_nand2_1)"))
    first = text.count("\n", 0, text.rindex("timing ()", 0, rp)) + 1
    second = line_of(text, "timing ()", rp)
    with pytest.raises(LibertyError, match=re.escape(
            f"{path}:{second}: cell bw_nand2_1 pin Y timing group B->Y (combinational, negative_unate) is defined "
            f"twice (first at line {first})")):
        read_arc_tables(path, "bw_nand2_1", "A", "Y")
    want = read_arc_tables(write(tmp_path, committed, "own.lib"), "bw_nand2_1", "A", "Y")
    for sense, when in (("positive_unate", None), (None, "B")):
        text = faults.duplicate_timing(committed, "bw_nand2_1", "A", "Y", sense=sense, when=when)
        got = read_arc_tables(write(tmp_path, text, "legal.lib"), "bw_nand2_1", "A", "Y")
        assert got["timing_sense"] == "negative_unate"
        assert all(np.array_equal(got[k], want[k]) for k in ("index_1", "index_2", *TABLES))


@pytest.mark.parametrize("attr", ["rise_capacitance", "max_capacitance", "max_transition"])
def test_a_pin_value_not_above_zero_is_an_error(tmp_path, committed, attr):
    pin = "X" if attr == "max_capacitance" else "A"
    text = faults.set_pin_attr(committed, "bw_buf_1", pin, attr, -0.002)
    path = write(tmp_path, text)
    line = line_of(text, f"{attr} : -0.002", text.index("cell (bw_buf_1)"))
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: cell bw_buf_1 pin {pin} {attr}: -0.002 is "
                                                     "not a finite number > 0")):
        read_pin_attrs(path, "bw_buf_1")


# ------------------------------------------------------------------ planted faults (ngspice)


def far_knot(tables: dict, interior: bool = False) -> tuple[int, int, float]:
    """The knot farthest (in grid steps, the larger of the two axes) from every point of the old
    scheme, and that distance; ``interior`` keeps to knots with a load on each side."""
    i1, i2 = tables["index_1"], tables["index_2"]
    old = [(grid_position(i1, tr), grid_position(i2, ld)) for tr, ld in held_out_points(i1, i2, OLD_N, OLD_SEED)]
    best = (-1, -1, -1.0)
    for i in range(i1.size):
        for j in range(1 if interior else 0, i2.size - 1 if interior else i2.size):
            d = min(max(abs(x - i), abs(y - j)) for x, y in old)
            if d > best[2]:
                best = (i, j, d)
    return best


def caught_by_value(res, where: str, entries: set[str]) -> None:
    """Each of ``entries`` fails on ``where`` with a ratio over 1; anything else failing is on that arc's
    table or its limits."""
    checks = {(c.where, c.entry): c for c in res.checks}
    for e in entries:
        c = checks[(where, e)]
        assert not c.passed and c.ratio > 1.0, c
    table = next(iter(entries)).split()[0]
    bad = {k for k, c in checks.items() if not c.passed}
    assert all(e.split()[0] == table or e in LIMITS for _, e in bad), bad


def test_planted_knot_x10_where_the_old_scheme_never_looked(library, planted):
    """bw_inv_1 A->Y rise_transition x 10 at the knot farthest from the 12 old points (1.157 ns, 0.19 pF,
    4.8 grid steps away; monotone cannot see it, it is the largest load): the held-out points of its grid
    cells catch it."""
    t = library[0]["bw_inv_1"].arc("A", "Y").tables
    i, j, d = far_knot(t)
    assert d > 1.0 and (i, j) == (T.size - 2, L.size - 1)
    res = planted("bw_inv_1", "knot_x10", lambda s: faults.edit_knot(
        s, "bw_inv_1", "A", "Y", "rise_transition", i, j, lambda v: f"{10 * float(v):.7g}"))
    caught_by_value(res, "A->Y", {"rise_transition"})


def test_planted_negative_delay_knot_where_the_old_scheme_never_looked(library, planted):
    """bw_inv_1 A->Y cell_rise made negative at the interior knot farthest from the 12 old points (4.7
    grid steps): a delay may be negative, so the reader lets it through, and it is caught by value, by
    the held-out points around it and by the monotone check."""
    t = library[0]["bw_inv_1"].arc("A", "Y").tables
    i, j, d = far_knot(t, interior=True)
    assert d > 1.0 and t["cell_rise"][i, j] > 100e-12
    res = planted("bw_inv_1", "knot_negative", lambda s: faults.edit_knot(
        s, "bw_inv_1", "A", "Y", "cell_rise", i, j, lambda v: f"{-float(v):.7g}"))
    caught_by_value(res, "A->Y", {"cell_rise", "cell_rise monotone in load"})


def test_planted_nan_knot_next_to_an_old_point_is_an_error(library, planted):
    """A ``nan`` knot at a corner of the grid cell of the first old point (OpenSTA and Yosys accept it):
    a LibertyError naming the file, line, cell, arc and table."""
    t = library[0]["bw_inv_1"].arc("A", "Y").tables
    tr, ld = held_out_points(t["index_1"], t["index_2"], OLD_N, OLD_SEED)[0]
    i, j = int(grid_position(t["index_1"], tr)), int(grid_position(t["index_2"], ld))
    with pytest.raises(LibertyError, match=r"nan_knot\.lib:\d+: cell bw_inv_1 pin Y arc A cell_fall: value at "
                                           rf"index_1 {i}, index_2 {j}: nan is not a finite number"):
        planted("bw_inv_1", "nan_knot", lambda s: faults.edit_knot(s, "bw_inv_1", "A", "Y", "cell_fall", i, j,
                                                                   lambda v: "nan"))


def test_planted_swapped_axes_is_an_error(planted):
    """One table's index_1 and index_2 exchanged (OpenSTA's ring moves -24.7 %): a LibertyError."""
    with pytest.raises(LibertyError, match=r"swapped_axes\.lib:\d+: cell bw_nand2_1 pin Y arc B rise_transition has "
                                           r"axes unlike the arc's cell_rise"):
        planted("bw_nand2_1", "swapped_axes", lambda s: faults.swap_axes(s, "bw_nand2_1", "B", "Y", "rise_transition"))


def test_planted_cell_written_twice_is_an_error(planted):
    """bw_nor2_1 written twice, the second copy's values x 2 (verify read the first copy, OpenSTA the
    last): a LibertyError at the second copy's line."""
    with pytest.raises(LibertyError, match=r"duplicate_cell\.lib:\d+: cell bw_nor2_1 is defined twice "
                                           r"\(first at line \d+\)"):
        planted("bw_nor2_1", "duplicate_cell", lambda s: faults.duplicate_cell(s, "bw_nor2_1", 2.0))


@pytest.mark.parametrize("name, runs", [("bw_inv_1", 1284), ("bw_nand2_1", 2568), ("bw_nor2_1", 1784),
                                        ("bw_buf_1", 892), ("bw_mux2_1", 5922), ("bw_ebufn_1", 2100)])
def test_verify_runs_a_point_in_every_grid_cell_and_densely_where_interpolation_misses(verified, name, runs):
    """Per arc, each x its cases (2 edges, times the side-input states: the MUX2's data arcs have 4): 143
    grid-cell points, 3 x 3 in each of the 22 grid cells of the two slowest transition rows (198), 100
    random points and 2 limit points (443 runs per case); the kit peers add the kit's 49 knots per case on
    the extracted and plain netlists, the kit's netlist and the kit's layout (bw_inv_1, bw_nand2_1), on the
    extracted netlist alone for the information peers (bw_mux2_1, bw_ebufn_1 but its disable arc); a
    disable arc (over the transition alone) 3 points in each of its 13 intervals and 20 random, and its
    limit, each case by the independent disable deck (61 per case); each input pin 2 edges x 3 charge runs.
    bw_mux2_1: (2 x 4 + 2 x 2) x (443 + 49) + 18; bw_ebufn_1: 2 x 2 x (443 + 49) + 2 x 61 + 12."""
    res = verified(name)
    assert res.runs == runs
    held = [c for c in res.checks if c.entry in TABLES]
    two_d = [c for c in held if not c.where.endswith("three_state_disable")]
    assert two_d and all(re.match(r"441 held-out points x [24] cases \(input edge, output edge, side-input state\)",
                                  c.detail) for c in two_d)
    assert all("one in each of the 143 grid cells, 3 x 3 in each of the 22 of the 2 slowest transition rows, "
               "100 random" in c.detail for c in two_d)
    assert all(c.detail.startswith("59 held-out points x 2 cases") and "3 in each of the 13 transition intervals, "
               "20 random; each by the independent disable deck" in c.detail for c in held if c not in two_d)
    assert not math.isnan(res.median_rel)
