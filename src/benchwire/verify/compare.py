"""Liberty tables against direct ngspice runs at points the tables never used."""
from __future__ import annotations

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
#: Seed of the held-out point choice.
SEED = 20261216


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
        return self.error / self.measured if self.measured else float("inf")

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.tolerance


def tolerance(measured: float, rel: float = REL_TOL, floor: float = ABS_TOL) -> float:
    """Allowed error (s): ``rel`` of the value or ``floor``, whichever is larger."""
    return max(rel * abs(measured), floor)


def held_out_points(index_1, index_2, n: int, seed: int = SEED) -> list[tuple[float, float]]:
    """``n`` (transition, load) points drawn log-uniformly strictly inside the grid.

    Points closer than 5 % (in log) to a grid line on both axes are redrawn, so
    no point coincides with a characterised one. The draw count is bounded.
    """
    i1, i2 = np.log(np.asarray(index_1, float)), np.log(np.asarray(index_2, float))
    rng = np.random.default_rng(seed)
    out: list[tuple[float, float]] = []
    for _ in range(100 * n):
        if len(out) == n:
            break
        x1, x2 = rng.uniform(i1[0], i1[-1]), rng.uniform(i2[0], i2[-1])
        d1 = np.min(np.abs(i1 - x1)) / np.min(np.diff(i1))
        d2 = np.min(np.abs(i2 - x2)) / np.min(np.diff(i2))
        if d1 < 0.05 and d2 < 0.05:
            continue
        out.append((float(np.exp(x1)), float(np.exp(x2))))
    if len(out) < n:
        raise ValueError(f"could not draw {n} held-out points")
    return out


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
    """The comparison of largest ``ratio`` for each table."""
    worst: dict[str, Comparison] = {}
    for c in comps:
        if c.table not in worst or c.ratio > worst[c.table].ratio:
            worst[c.table] = c
    return worst


def median_abs_rel(comps: list[Comparison]) -> float:
    """Median of |relative error| over the comparisons."""
    return float(np.median([abs(c.rel_error) for c in comps]))

