"""Liberty tables against direct ngspice runs at points the tables never used."""
from __future__ import annotations

import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import Arc, Cell
from ..characterize.nldm import Conditions, arc_tasks
from ..characterize.tasks import ArcPoint, run_tasks
from .interp import table_lookup

#: Acceptance: relative and absolute floor of the worst error against ngspice.
REL_TOL = 0.05
ABS_TOL = 2e-12
#: Seed of the held-out point choice (both schemes).
SEED = 20261216
#: Held-out points in every grid cell keep this fraction of the cell's width (in log) from each of
#: its grid lines: a point is never next to a knot, where the table is its own measurement.
MARGIN = 0.1
#: The dense probe: ``DENSE`` x ``DENSE`` points in every grid cell of the ``DENSE_ROWS`` slowest
#: transition rows, where interpolation misses most (measured on every arc of every cell: the
#: comment of :data:`benchwire.characterize.nldm.DEFAULT_TRANSITIONS`). 198 points per arc on the
#: 14 x 12 grid, 396 ngspice runs: some 25 s per arc on 2 cores.
DENSE, DENSE_ROWS = 3, 2
#: Random held-out points per arc over the whole grid (each runs both input edges): 200 runs, some
#: 12 s per arc on 2 cores. On the earlier 12 x 12 grid two of them found the worst miss (bw_inv_4
#: cell_fall 1.16 of tolerance at 1.28 ns, 9.7 fF), past the dense set's worst there (1.03).
N_RANDOM = 100


@dataclass(frozen=True)
class Comparison:
    """One table value against one direct measurement (s).

    ``ratio`` is the error over its tolerance: above 1 fails.
    """

    table: str
    transition: float
    load: float
    measured: float
    predicted: float
    tolerance: float

    @property
    def error(self) -> float:
        return self.predicted - self.measured

    @property
    def rel_error(self) -> float:
        """Error over the measured value; ``inf`` when either is not finite or the value is 0."""
        rel = self.error / self.measured if self.measured else float("inf")
        return rel if np.isfinite(rel) else float("inf")

    @property
    def ratio(self) -> float:
        """|error| / tolerance; ``inf`` (a failure, never skipped) when anything in it is not finite."""
        r = abs(self.error) / self.tolerance if self.tolerance else float("inf")
        return r if np.isfinite(r) else float("inf")


def tolerance(measured: float, rel: float = REL_TOL, floor: float = ABS_TOL) -> float:
    """Allowed error (s): ``rel`` of the value or ``floor``, whichever is larger."""
    return max(rel * abs(measured), floor)


def cell_seed(cell: str, arc: str, i: int, j: int, seed: int = SEED) -> np.random.SeedSequence:
    """The fixed seed of grid cell (``i``, ``j``) of ``arc`` (``"A->Y"``) of ``cell``: from the names'
    CRC-32s and the indices, so no two arcs or grid cells share a draw and every run draws the same."""
    return np.random.SeedSequence([seed, zlib.crc32(cell.encode()), zlib.crc32(arc.encode()), i, j])


def grid_cell_points(index_1, index_2, cell: str, arc: str, seed: int = SEED,
                     margin: float = MARGIN) -> dict[tuple[int, int], tuple[float, float]]:
    """One held-out (transition, load) point strictly inside every cell of the grid.

    Parameters
    ----------
    index_1, index_2 : array_like
        Increasing, positive table axes (transition in s, load in F).
    cell, arc : str
        Cell and arc names (``"A->Y"``); with the grid-cell indices they seed each draw
        (:func:`cell_seed`).
    seed : int
        Base seed.
    margin : float
        Fraction of a grid cell's width, in log, kept free next to each of its grid lines.

    Returns
    -------
    dict
        (i, j) -> (transition, load) for every grid cell between index_1[i], index_1[i + 1] and
        index_2[j], index_2[j + 1]: ``(len(index_1) - 1) * (len(index_2) - 1)`` points, each
        log-uniform in the middle ``1 - 2 * margin`` of its cell on both axes.
    """
    i1, i2 = np.log(np.asarray(index_1, float)), np.log(np.asarray(index_2, float))
    out = {}
    for i in range(i1.size - 1):
        for j in range(i2.size - 1):
            u1, u2 = np.random.default_rng(cell_seed(cell, arc, i, j, seed)).uniform(margin, 1 - margin, 2)
            out[(i, j)] = (float(np.exp(i1[i] + u1 * (i1[i + 1] - i1[i]))),
                           float(np.exp(i2[j] + u2 * (i2[j + 1] - i2[j]))))
    return out


def point_seed(cell: str, arc: str, kind: str, *index: int, seed: int = SEED) -> np.random.SeedSequence:
    """The fixed seed of one draw of kind ``kind`` (``"dense"``, ``"random"``) of ``arc`` of ``cell``,
    at ``index`` (grid-cell and sub-cell indices): from the names' CRC-32s, so arcs, kinds and
    places never share a draw, and no draw of :func:`cell_seed` (which has no kind)."""
    return np.random.SeedSequence([seed, zlib.crc32(cell.encode()), zlib.crc32(arc.encode()),
                                   zlib.crc32(kind.encode()), *index])


def dense_rows(index_1, rows: int = DENSE_ROWS) -> list[int]:
    """Row indices (grid cells between ``index_1[i]`` and ``index_1[i + 1]``) of the ``rows`` slowest
    transition rows, slowest last."""
    n = len(index_1) - 1
    return list(range(max(n - rows, 0), n))


def dense_points(index_1, index_2, cell: str, arc: str, rows: int = DENSE_ROWS, n: int = DENSE,
                 seed: int = SEED, margin: float = MARGIN) -> dict[tuple[int, int], list[tuple[float, float]]]:
    """An ``n`` x ``n`` set of held-out points inside every grid cell of the ``rows`` slowest
    transition rows, where bilinear interpolation misses most (slow input ramps: the output starts
    to move before the input crosses its trip point, and delay bends with load and transition).

    Parameters
    ----------
    index_1, index_2 : array_like
        Increasing, positive table axes (transition in s, load in F).
    cell, arc : str
        Cell and arc names (``"A->Y"``); with the indices they seed each draw (:func:`point_seed`).
    rows, n : int
        Transition rows probed (the slowest) and points per axis in each grid cell.
    seed : int
        Base seed.
    margin : float
        Fraction of a grid cell's width, in log, kept free next to each of its grid lines.

    Returns
    -------
    dict
        (i, j) -> ``n * n`` (transition, load) points for every grid cell of those rows: the middle
        ``1 - 2 * margin`` of the cell (in log, both axes) cut into ``n`` x ``n`` equal parts, one
        log-uniform point in each, so the set spans the whole cell and differs between arcs.
    """
    i1, i2 = np.log(np.asarray(index_1, float)), np.log(np.asarray(index_2, float))
    w = (1 - 2 * margin) / n
    out = {}
    for i in dense_rows(index_1, rows):
        for j in range(i2.size - 1):
            pts = []
            for a in range(n):
                for b in range(n):
                    rng = np.random.default_rng(point_seed(cell, arc, "dense", i, j, a, b, seed=seed))
                    u1, u2 = rng.uniform(0, w, 2)
                    pts.append((float(np.exp(i1[i] + (margin + a * w + u1) * (i1[i + 1] - i1[i]))),
                                float(np.exp(i2[j] + (margin + b * w + u2) * (i2[j + 1] - i2[j])))))
            out[(i, j)] = pts
    return out


def near_knot(index, x: float, margin: float = MARGIN) -> bool:
    """True when ``x`` lies within ``margin`` of its grid cell's width (in log) of a grid line of ``index``."""
    i = np.log(np.asarray(index, float))
    k = int(np.clip(np.searchsorted(i, np.log(x)) - 1, 0, i.size - 2))
    u = (np.log(x) - i[k]) / (i[k + 1] - i[k])
    return bool(min(abs(u), abs(1 - u)) < margin)


def random_points(index_1, index_2, cell: str, arc: str, n: int = N_RANDOM, seed: int = SEED,
                  margin: float = MARGIN) -> list[tuple[float, float]]:
    """``n`` held-out (transition, load) points log-uniform over the whole grid, away from knots: a draw
    within ``margin`` of a grid cell's width (in log) of a grid line on both axes is drawn again (at
    most ``100 * n`` draws). Seeded by cell and arc (:func:`point_seed`), so each arc has its own.

    Raises
    ------
    ValueError
        When ``n`` points cannot be drawn.
    """
    i1, i2 = np.log(np.asarray(index_1, float)), np.log(np.asarray(index_2, float))
    rng = np.random.default_rng(point_seed(cell, arc, "random", seed=seed))
    out: list[tuple[float, float]] = []
    for _ in range(100 * n):
        if len(out) == n:
            break
        tr, ld = float(np.exp(rng.uniform(i1[0], i1[-1]))), float(np.exp(rng.uniform(i2[0], i2[-1])))
        if near_knot(index_1, tr, margin) and near_knot(index_2, ld, margin):
            continue
        out.append((tr, ld))
    if len(out) < n:
        raise ValueError(f"could not draw {n} random held-out points")
    return out


def held_out_set(index_1, index_2, cell: str, arc: str) -> tuple[list[tuple[float, float]], str]:
    """Every held-out (transition, load) point of one arc's table check, and how they were chosen.

    One seeded point in every grid cell (:func:`grid_cell_points`, so every knot is next to a check),
    a ``DENSE`` x ``DENSE`` set in every grid cell of the ``DENSE_ROWS`` slowest transition rows
    (:func:`dense_points`) and ``N_RANDOM`` points over the whole grid (:func:`random_points`).
    """
    cover = list(grid_cell_points(index_1, index_2, cell, arc).values())
    dense = [p for pts in dense_points(index_1, index_2, cell, arc).values() for p in pts]
    rand = random_points(index_1, index_2, cell, arc)
    n_cells = (len(index_1) - 1) * (len(index_2) - 1)
    rows = len(dense_rows(index_1))
    label = (f"one in each of the {n_cells} grid cells, {DENSE} x {DENSE} in each of the "
             f"{rows * (len(index_2) - 1)} of the {rows} slowest transition rows, {len(rand)} random")
    return cover + dense + rand, label


def direct_points(cell: Cell, arc: Arc, netlist: Path, cond: Conditions, points, workers=None,
                  label: str | None = None) -> list[ArcPoint]:
    """Direct ngspice runs of both input edges at each (transition, load); ``label`` shows progress."""
    tasks = []
    for tr, ld in points:
        tasks += arc_tasks(cell, arc, netlist, [tr], [ld], cond)
    return run_tasks(tasks, workers, label)


def compare_tables(tables: dict[str, np.ndarray], measured: list[ArcPoint],
                   rel: float = REL_TOL, floor: float = ABS_TOL) -> list[Comparison]:
    """Look each measured point up in ``tables`` (keyed by Liberty table names, SI)."""
    out = []
    for p in measured:
        e = p.task.out_edge.value
        for table, value in ((f"cell_{e}", p.delay), (f"{e}_transition", p.transition)):
            if table not in tables:
                continue
            pred = table_lookup(tables["index_1"], tables["index_2"], tables[table], p.task.transition, p.task.load)
            out.append(Comparison(table, p.task.transition, p.task.load, value, pred, tolerance(value, rel, floor)))
    return out


def worst_by_table(comps: list[Comparison]) -> dict[str, Comparison]:
    """The comparison of largest ``ratio`` for each table (a non-finite one is the worst)."""
    worst: dict[str, Comparison] = {}
    for c in comps:
        if c.table not in worst or c.ratio > worst[c.table].ratio:
            worst[c.table] = c
    return worst


def median_abs_rel(comps: list[Comparison]) -> float:
    """Median of |relative error| over the comparisons: a non-finite error counts as ``inf``, never
    as NaN or skipped. ValueError when there is none."""
    if not comps:
        raise ValueError("no comparison to take a median of")
    return float(np.median([abs(c.rel_error) for c in comps]))



#: Held-out points per interval of a 1-D table (over the input transition alone), and random ones.
LINE_PER_INTERVAL, LINE_RANDOM = 3, 20


def held_out_line(index_1, cell: str, arc: str, per: int = LINE_PER_INTERVAL, n_random: int = LINE_RANDOM,
                  seed: int = SEED, margin: float = MARGIN) -> tuple[list[float], str]:
    """Held-out transitions (s) of a 1-D table, and how they were chosen.

    ``per`` seeded points in every interval of ``index_1`` (its middle ``1 - 2 * margin`` in log cut
    into ``per`` equal parts, one log-uniform point in each) and ``n_random`` log-uniform over the
    whole axis away from the knots (:func:`near_knot`), seeded by cell and arc (:func:`point_seed`).
    """
    i1 = np.log(np.asarray(index_1, float))
    w = (1 - 2 * margin) / per
    out = []
    for i in range(i1.size - 1):
        for a in range(per):
            u = np.random.default_rng(point_seed(cell, arc, "line", i, a, seed=seed)).uniform(0, w)
            out.append(float(np.exp(i1[i] + (margin + a * w + u) * (i1[i + 1] - i1[i]))))
    rng = np.random.default_rng(point_seed(cell, arc, "line-random", seed=seed))
    rand: list[float] = []
    for _ in range(100 * n_random):
        if len(rand) == n_random:
            break
        tr = float(np.exp(rng.uniform(i1[0], i1[-1])))
        if not near_knot(index_1, tr, margin):
            rand.append(tr)
    if len(rand) < n_random:
        raise ValueError(f"could not draw {n_random} random held-out transitions")
    label = f"{per} in each of the {i1.size - 1} transition intervals, {len(rand)} random"
    return out + rand, label
