"""Verify probes densely where interpolation misses most: a 3 x 3 set in every grid cell of the two slowest
transition rows and seeded random points over the whole grid, beside the one point in every grid cell.
The point sets (no ngspice), a bump inside a grid cell on synthetic tables, and a planted knot fault on a
copy of the fresh Liberty that the one point per grid cell misses and the dense set catches (ngspice)."""
import numpy as np
import pytest

from benchwire.cells import CELLS
from benchwire.characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS, out_edge_for
from benchwire.characterize.tasks import ArcPoint, ArcTask
from benchwire.measure import Edge
from benchwire.verify.compare import (DENSE, DENSE_ROWS, MARGIN, N_RANDOM, SEED, compare_tables, dense_points,
                                      dense_rows, direct_points, grid_cell_points, held_out_set, near_knot,
                                      random_points, tolerance)
from benchwire.verify.entries import compare_declared, table_checks
from benchwire.verify.interp import table_lookup
import faults

T, L = np.array(DEFAULT_TRANSITIONS), np.array(DEFAULT_LOADS)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: Every arc with a table over transition and load (a disable arc's is over the transition alone).
ARCS = [(name, a.label) for name, c in CELLS.items() for a in c.arcs if a.timing_type.value != "three_state_disable"]


def grid_position(index, x: float) -> float:
    """Position of ``x`` on a log-spaced axis in grid steps (knot k at k); the axis need not be even."""
    return float(np.interp(np.log(x), np.log(index), np.arange(len(index))))


# ------------------------------------------------------------------ the point sets (no ngspice)


def test_the_dense_set_is_3_x_3_strictly_inside_every_grid_cell_of_the_two_slowest_rows():
    """Both slowest rows and every load interval get nine points, one in each ninth of the cell's middle
    (MARGIN of its log width clear of every grid line), for every arc of every cell."""
    assert (DENSE, DENSE_ROWS, MARGIN) == (3, 2, 0.1)
    n1, n2 = T.size - 1, L.size - 1
    w = (1 - 2 * MARGIN) / DENSE
    for cell, arc in ARCS:
        pts = dense_points(T, L, cell, arc)
        assert sorted(pts) == [(i, j) for i in (n1 - 2, n1 - 1) for j in range(n2)]
        for (i, j), nine in pts.items():
            assert len(nine) == 9
            parts = set()
            for tr, ld in nine:
                u1, u2 = grid_position(T, tr) - i, grid_position(L, ld) - j
                assert MARGIN - 1e-9 <= u1 <= 1 - MARGIN + 1e-9 and MARGIN - 1e-9 <= u2 <= 1 - MARGIN + 1e-9, (i, j)
                parts.add((int((u1 - MARGIN) // w), int((u2 - MARGIN) // w)))
            assert parts == {(a, b) for a in range(3) for b in range(3)}, (cell, arc, i, j)


def test_the_dense_rows_are_the_slowest_and_never_more_than_the_grid_has():
    assert dense_rows(T) == [T.size - 3, T.size - 2]
    assert T[dense_rows(T)[0]] == pytest.approx(0.8931e-9, rel=1e-3)       # 0.893 to 1.157 to 1.5 ns
    assert dense_rows([1e-12, 1e-11]) == [0]
    assert dense_rows([1e-12, 1e-11, 1e-10], rows=5) == [0, 1]
    pts = dense_points([1e-12, 1e-11], [1e-15, 1e-14], "bw_inv_1", "A->Y")
    assert list(pts) == [(0, 0)] and len(pts[(0, 0)]) == 9


def test_the_point_sets_are_reproducible_and_differ_between_arcs_kinds_and_cells():
    """Same call, same points; no point is shared by two arcs, by the dense and the one-per-cell set, or by
    two grid cells."""
    seen: dict[tuple[float, float], str] = {}
    for cell, arc in ARCS:
        dense = dense_points(T, L, cell, arc)
        rand = random_points(T, L, cell, arc)
        assert dense == dense_points(T, L, cell, arc) and rand == random_points(T, L, cell, arc)
        single = list(grid_cell_points(T, L, cell, arc).values())
        for kind, pts in (("dense", [p for v in dense.values() for p in v]), ("random", rand), ("single", single)):
            for p in pts:
                assert p not in seen, (cell, arc, kind, seen.get(p))
                seen[p] = f"{cell} {arc} {kind}"
    assert dense_points(T, L, "bw_inv_1", "A->Y", seed=SEED + 1) != dense_points(T, L, "bw_inv_1", "A->Y")


def test_random_points_cover_the_grid_log_uniformly_away_from_knots():
    """N_RANDOM points inside the grid, none within MARGIN of a knot on both axes; pooled over every arc,
    each half of each log axis holds 40-60 % of them, and the two slowest rows their share of the log
    width (a quality bound on the draw)."""
    pooled = []
    for cell, arc in ARCS:
        pts = random_points(T, L, cell, arc)
        assert len(pts) == N_RANDOM
        for tr, ld in pts:
            assert T[0] <= tr <= T[-1] and L[0] <= ld <= L[-1]
            assert not (near_knot(T, tr) and near_knot(L, ld)), (cell, arc, tr, ld)
        pooled += pts
    x = np.array([(np.log(tr / T[0]) / np.log(T[-1] / T[0]), np.log(ld / L[0]) / np.log(L[-1] / L[0]))
                  for tr, ld in pooled])
    assert 0.4 <= np.mean(x[:, 0] < 0.5) <= 0.6 and 0.4 <= np.mean(x[:, 1] < 0.5) <= 0.6
    slow = np.log(T[-1] / T[-3]) / np.log(T[-1] / T[0])
    assert abs(np.mean(x[:, 0] > 1 - slow) - slow) < 0.03


def test_near_knot_in_each_interval_of_an_uneven_axis():
    """Margin is a fraction of each interval's own log width, on the uneven transition axis too."""
    for k in range(T.size - 1):
        lo, hi = np.log(T[k]), np.log(T[k + 1])
        assert near_knot(T, float(np.exp(lo + 0.09 * (hi - lo))))
        assert near_knot(T, float(np.exp(hi - 0.09 * (hi - lo))))
        assert not near_knot(T, float(np.exp(lo + 0.11 * (hi - lo))))
        assert not near_knot(T, float(np.exp(hi - 0.11 * (hi - lo))))


def test_random_points_that_cannot_be_drawn_are_an_error():
    with pytest.raises(ValueError, match="could not draw 5 random held-out points"):
        random_points([1e-12, 1e-11], [1e-15, 1e-14], "bw_inv_1", "A->Y", n=5, margin=0.5)


def test_held_out_set_is_the_three_sets_and_says_so():
    pts, label = held_out_set(T, L, "bw_nor2_1", "B->Y")
    n1, n2 = T.size - 1, L.size - 1
    assert len(pts) == n1 * n2 + 9 * 2 * n2 + N_RANDOM
    assert label == (f"one in each of the {n1 * n2} grid cells, 3 x 3 in each of the {2 * n2} of the 2 slowest "
                     f"transition rows, {N_RANDOM} random")
    assert len(set(pts)) == len(pts)


# ------------------------------------------------------------------ a bump inside a grid cell (no ngspice)


def point(tr: float, ld: float, in_edge: Edge, delay: float, slew: float) -> ArcPoint:
    task = ArcTask(cell="x", netlist="x", related_pin="A", pin="Y", in_edge=in_edge, out_edge=in_edge.opposite,
                   transition=tr, load=ld, supply=None, thresholds=None, models=None)
    return ArcPoint(task, delay, slew, 0.0)


def plane(tr: float, ld: float) -> float:
    """A delay (s) bilinear in transition and load: the tables hold it exactly."""
    return 20e-12 + 0.3 * tr + 4e3 * ld + 1e12 * tr * ld


@pytest.mark.parametrize("cell_i", [-1, -2])
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_bump_inside_a_slow_grid_cell_is_missed_by_its_one_point_and_caught_by_the_dense_set(cell_i, sign):
    """Every table holds a bilinear truth exactly; the truth of cell_fall gets a cone of height 5 tolerances
    and radius 0.3 cell widths (in log) at the centre of the ninth of the grid cell farthest from that
    cell's one seeded point. That point sees nothing and every table passes; the dense set's point in that
    ninth is within 0.19 widths of the peak and fails cell_fall alone, naming its point."""
    i, j = T.size - 1 + cell_i, 5
    t0, t1, l0, l1 = np.log(T[i]), np.log(T[i + 1]), np.log(L[j]), np.log(L[j + 1])
    one = grid_cell_points(T, L, "x", "A->Y")[(i, j)]
    u = ((np.log(one[0]) - t0) / (t1 - t0), (np.log(one[1]) - l0) / (l1 - l0))
    w = (1 - 2 * MARGIN) / 3
    centres = [(MARGIN + (a + 0.5) * w, MARGIN + (b + 0.5) * w) for a in range(3) for b in range(3)]
    peak = max(centres, key=lambda c: np.hypot(c[0] - u[0], c[1] - u[1]))

    def bump(tr, ld):
        if not (T[i] < tr < T[i + 1] and L[j] < ld < L[j + 1]):
            return 0.0
        d = np.hypot((np.log(tr) - t0) / (t1 - t0) - peak[0], (np.log(ld) - l0) / (l1 - l0) - peak[1])
        return sign * 5 * tolerance(plane(tr, ld)) * max(0.0, 1 - d / 0.3)

    grid = np.array([[plane(a, b) for b in L] for a in T])
    tables = {"index_1": T, "index_2": L, **{t: grid for t in TABLES}}

    def measured(pts):
        return [point(tr, ld, e, plane(tr, ld) + (bump(tr, ld) if e is Edge.RISE else 0.0), plane(tr, ld))
                for tr, ld in pts for e in (Edge.RISE, Edge.FALL)]

    assert bump(*one) == 0.0

    def judged(pts, how):
        return {c.entry: c for c in table_checks(compare_declared(tables, "negative_unate", measured(pts), 0.05, 2e-12),
                                                 "A->Y", how)}

    single = judged(grid_cell_points(T, L, "x", "A->Y").values(), "one per grid cell")
    assert all(c.passed for c in single.values()) and max(c.ratio for c in single.values()) < 1e-6
    dense = judged([p for v in dense_points(T, L, "x", "A->Y").values() for p in v], "dense")
    assert not dense["cell_fall"].passed and dense["cell_fall"].ratio > 1.5
    assert all(c.passed for t, c in dense.items() if t != "cell_fall")
    checks = judged(*held_out_set(T, L, "x", "A->Y"))
    bad = checks["cell_fall"]
    assert not bad.passed and bad.ratio >= dense["cell_fall"].ratio
    assert all(c.passed for t, c in checks.items() if t != "cell_fall")
    where = bad.detail.split("worst at transition ")[1]
    tr, ld = float(where.split(" s, load ")[0]), float(where.split(" s, load ")[1].split(" F")[0])
    assert abs(bump(tr, ld)) > tolerance(plane(tr, ld))                     # the point named is on the bump


# ------------------------------------------------------------------ planted: a knot only the dense set sees (ngspice)


def knot_weight(i: int, j: int, tr: float, ld: float) -> float:
    """Bilinear weight of knot (``i``, ``j``) of the default grid at (``tr``, ``ld``)."""
    v = np.zeros((T.size, L.size))
    v[i, j] = 1.0
    return table_lookup(T, L, v, tr, ld)


#: The arc and knot of the planted fault: the 1.5 ns, 0.19 pF corner of bw_nor2_1 B->Y (no kit peer, no
#: limit point leans on it, the largest load so monotone cannot see a rise), and the relative rise of
#: the knot: 0.25, about two tolerances at the dense point nearest to it.
FAULT_CELL, FAULT_ARC, FAULT_RISE = "bw_nor2_1", ("B", "Y"), 0.25


@pytest.mark.parametrize("table", TABLES)
def test_planted_knot_missed_by_the_one_point_per_grid_cell_caught_by_the_dense_set(kit, root, library, planted,
                                                                                     table):
    """One knot of one table of bw_nor2_1 B->Y raised by 25 % in a copy of the fresh Liberty. Its one
    grid cell's seeded point leans on it with weight 0.03, the nearest dense point with 0.41, no random
    point at all: direct ngspice at the one-per-cell points stays within tolerance on that table, the
    dense set's points do not, and verify fails that table of that arc alone, by value, at a dense point."""
    from benchwire.characterize.flow import conditions

    cell, (rp, pin) = CELLS[FAULT_CELL], FAULT_ARC
    arc = next(a for a in cell.arcs if (a.related_pin, a.pin) == FAULT_ARC)
    where = f"{rp}->{pin}"
    t = library[0][FAULT_CELL].arc(rp, pin).tables
    assert np.allclose(t["index_1"], T) and np.allclose(t["index_2"], L)
    i, j = T.size - 1, L.size - 1
    single = list(grid_cell_points(T, L, FAULT_CELL, where).values())
    dense = [p for v in dense_points(T, L, FAULT_CELL, where).values() for p in v]
    assert max(knot_weight(i, j, *p) for p in single) < 0.05 < 0.4 < max(knot_weight(i, j, *p) for p in dense)
    assert max(knot_weight(i, j, *p) for p in random_points(T, L, FAULT_CELL, where)) == 0.0

    res = planted(FAULT_CELL, f"knot_dense_{table}", lambda s: faults.edit_knot(
        s, FAULT_CELL, rp, pin, table, i, j, lambda v: f"{(1 + FAULT_RISE) * float(v):.7g}"))
    faulty = dict(t)
    faulty[table] = t[table].copy()
    faulty[table][i, j] *= 1 + FAULT_RISE
    _, cond = conditions(kit)
    net = cell.netlist(root, "rc")
    by_set = {}
    for name, pts in (("single", single), ("dense", dense)):
        comps = [c for c in compare_tables(faulty, direct_points(cell, arc, net, cond, pts)) if c.table == table]
        by_set[name] = max(comps, key=lambda c: c.ratio)
    assert by_set["single"].ratio <= 1.0 < 1.3 <= by_set["dense"].ratio, by_set
    bad = [c for c in res.checks if not c.passed]
    assert [(c.entry, c.where) for c in bad] == [(table, where)], bad
    assert bad[0].ratio == pytest.approx(by_set["dense"].ratio, rel=1e-4)    # the Liberty holds 7 digits
    d = by_set["dense"]
    assert f"worst at transition {d.transition:.4g} s, load {d.load:.4g} F" in bad[0].detail
