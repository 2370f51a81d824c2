"""Checks of every Liberty entry type against direct ngspice: pure functions on measured values.

Each check returns :class:`EntryCheck` records. Numeric checks carry ``ratio``,
the error over its tolerance (above 1 fails); the timing-sense check compares
the direction the simulated output moved with the one the declared sense implies.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np

from ..characterize.tasks import ArcPoint
from ..measure import Edge
from .compare import Comparison, tolerance
from .interp import table_lookup

#: Bound on |Liberty - check| / check for input capacitances (fraction). The two
#: methods (delay-matched capacitor through a resistor, and the charge to the trip
#: point of a ramp) agree within 2.5 % on bw_inv_1, whose rise and fall values
#: differ by 11 %: the bound catches a swap, a factor of 2 and a mean put for an edge.
PIN_CAP_TOL = 0.05
#: Relative precision of a limit (written with 7 digits) against the grid edge.
LIMIT_PRECISION = 1e-6
#: Output swing (fraction of the supply) that counts as the output having moved.
MOVED = 0.5
#: A table may fall from one load to the next by at most this fraction of the larger |value| of the
#: two knots: ngspice's reltol of the arc decks (1e-4), the relative precision of one measured
#: value, so only a measurement's own error is absorbed. Measured on the committed tables: no
#: step in load falls at all; the smallest rise is +1.06 % (bw_buf_1 A->X cell_fall, 1.5 ns, first
#: load step). (Along transition, which is not checked, the transition tables do fall: by up to
#: 0.94 % in bw_nor2_1 B->Y rise_transition at the smallest load, a stack's physics.)
MONOTONE_REL = 1e-4


@dataclass(frozen=True)
class EntryCheck:
    """One Liberty entry against its independent measurement.

    Attributes
    ----------
    entry : str
        Liberty attribute or table name.
    where : str
        ``"A->Y"`` for an arc, ``"A"`` for a pin.
    liberty, measured : float or str
        Declared value and measured value (SI units), or sense names.
    ratio : float or None
        |error| / tolerance for numeric entries.
    passed : bool
    detail : str
        Where and how it was measured.
    """

    entry: str
    where: str
    liberty: float | str
    measured: float | str
    ratio: float | None
    passed: bool
    detail: str = ""

    def to_dict(self) -> dict:
        return asdict(self)


def implied_out_edge(sense: str, in_edge: Edge) -> Edge:
    """Output edge a declared ``timing_sense`` implies for ``in_edge`` (unate senses only)."""
    if sense == "positive_unate":
        return in_edge
    if sense == "negative_unate":
        return in_edge.opposite
    raise ValueError(f"timing_sense {sense!r} implies no single output edge")


def observed_sense(points: list[ArcPoint], vdd: float) -> str:
    """Timing sense the simulated output shows over ``points`` (``"mixed"`` if runs disagree).

    The output of each run counts as rising (falling) when it ends more than
    :data:`MOVED` of ``vdd`` above (below) where it started.
    """
    kinds = set()
    for p in points:
        if abs(p.out_change) < MOVED * vdd:
            kinds.add("still")
            continue
        out = Edge.RISE if p.out_change > 0 else Edge.FALL
        kinds.add("positive_unate" if out is p.task.in_edge else "negative_unate")
    return kinds.pop() if len(kinds) == 1 else "mixed"


def check_sense(declared: str, points: list[ArcPoint], vdd: float, where: str) -> EntryCheck:
    """The declared ``timing_sense`` against the direction the output moved in every run."""
    seen = observed_sense(points, vdd)
    return EntryCheck("timing_sense", where, declared, seen, None, seen == declared,
                      f"{len(points)} direct runs, both input edges")


def compare_declared(tables: dict[str, np.ndarray], sense: str, measured: list[ArcPoint],
                     rel: float, floor: float) -> list[Comparison]:
    """Look each measured point up in the table its input edge maps to under the declared ``sense``.

    A wrong sense therefore compares a falling output with the rise tables (and
    the reverse): a value out of tolerance, not a missing crossing.
    """
    out = []
    for p in measured:
        e = implied_out_edge(sense, p.task.in_edge).value
        for table, value in ((f"cell_{e}", p.delay), (f"{e}_transition", p.transition)):
            pred = table_lookup(tables["index_1"], tables["index_2"], tables[table], p.task.transition, p.task.load)
            out.append(Comparison(table, p.task.transition, p.task.load, value, pred, tolerance(value, rel, floor)))
    return out


def table_checks(comps: list[Comparison], where: str, label: str) -> list[EntryCheck]:
    """The worst comparison of each table as an :class:`EntryCheck`."""
    worst: dict[str, Comparison] = {}
    for c in comps:
        if c.table not in worst or c.ratio > worst[c.table].ratio:
            worst[c.table] = c
    return [EntryCheck(t, where, float(c.predicted), float(c.measured), float(c.ratio), bool(c.ratio <= 1.0),
                       f"{label}: worst at transition {c.transition:.4g} s, load {c.load:.4g} F")
            for t, c in sorted(worst.items())]


def check_monotone(values, index_1, index_2, table: str, where: str,
                   rel: float = MONOTONE_REL) -> EntryCheck:
    """A table non-decreasing in load (``index_2``), checked on every pair of neighbouring knots.

    Parameters
    ----------
    values : array_like
        The table (s), shape ``(len(index_1), len(index_2))``.
    index_1, index_2 : array_like
        Transition (s) and load (F) axes, for the report.
    table, where : str
        Table name and arc (``"A->Y"``).
    rel : float
        Allowed fall, as a fraction of the larger |value| of the two knots.

    Returns
    -------
    EntryCheck
        Entry ``"<table> monotone in load"``; ``liberty`` the knot at the larger load and
        ``measured`` the one before it at the worst step; ``ratio`` the worst fall over its
        allowance (0 when every step rises; ``inf`` when a value is not finite). Its detail names
        the worst step (the smallest rise when nothing falls) and where.
    """
    v = np.asarray(values, float)
    i1, i2 = np.asarray(index_1, float), np.asarray(index_2, float)
    entry = f"{table} monotone in load"
    if v.ndim != 2 or v.shape[1] < 2:
        return EntryCheck(entry, where, 0.0, 0.0, 0.0, True, "one load: nothing to check")
    with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
        fall = v[:, :-1] - v[:, 1:]                              # > 0 where the value drops as load grows
        allowed = rel * np.maximum(np.abs(v[:, :-1]), np.abs(v[:, 1:]))
        ratios = np.where(fall > 0, fall / allowed, 0.0)
    ratios[~np.isfinite(ratios) | ~np.isfinite(fall)] = np.inf
    with np.errstate(invalid="ignore", divide="ignore"):
        rel_fall = fall / np.maximum(np.abs(v[:, :-1]), np.abs(v[:, 1:]))
    # The worst fall, or (none falling) the smallest rise relative to the value.
    pick = ratios if np.any(ratios > 0) else np.nan_to_num(rel_fall, nan=np.inf)
    i, j = np.unravel_index(int(np.argmax(pick)), fall.shape)
    ratio = float(ratios[i, j])
    step = f"falls by {fall[i, j]:.4g} s" if fall[i, j] > 0 else f"nothing falls; smallest rise {-fall[i, j]:.4g} s"
    return EntryCheck(entry, where, float(v[i, j + 1]), float(v[i, j]), ratio, ratio <= 1.0,
                      f"every step in load at every transition: {step} ({100 * abs(rel_fall[i, j]):.3g} % of "
                      f"the value) at transition {i1[i]:.4g} s, load {i2[j]:.4g} -> {i2[j + 1]:.4g} F; "
                      f"allowed fall {rel:g} of the value")


def check_pin_caps(pin: str, declared: dict[str, float], measured: dict[str, float],
                   tol: float = PIN_CAP_TOL, method: str = "") -> list[EntryCheck]:
    """``rise_capacitance``, ``fall_capacitance`` and ``capacitance`` (F) against a second method.

    ``measured`` holds ``rise_capacitance`` and ``fall_capacitance``; ``capacitance``
    is checked against their mean.
    """
    ref = dict(measured)
    ref["capacitance"] = 0.5 * (measured["rise_capacitance"] + measured["fall_capacitance"])
    out = []
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        lib, m = declared[key], ref[key]
        ratio = float(abs(lib - m) / (tol * abs(m)))
        out.append(EntryCheck(key, pin, float(lib), float(m), ratio, ratio <= 1.0, method))
    return out


def check_limit(entry: str, where: str, declared: float, grid_edge: float,
                corner: list[Comparison]) -> EntryCheck:
    """A ``max_transition`` or ``max_capacitance`` against the characterised grid and ngspice there.

    Passes when the declared limit is the grid edge the tables were measured to
    (the largest index, not the smallest, not beyond) and direct ngspice runs at
    the declared limits agree with the tables within the table tolerance.
    """
    edge_ratio = abs(declared - grid_edge) / (LIMIT_PRECISION * abs(grid_edge))
    corner_ratio = max((c.ratio for c in corner), default=0.0)
    ratio = float(max(edge_ratio, corner_ratio))
    return EntryCheck(entry, where, float(declared), float(grid_edge), ratio, ratio <= 1.0,
                      f"grid edge of the tables; ngspice at the limits worst {corner_ratio:.2f} of tolerance")


def worst_by_entry(checks: list[EntryCheck]) -> dict[str, EntryCheck]:
    """The check of largest ratio per entry type (a failed non-numeric check counts as worst)."""
    out: dict[str, EntryCheck] = {}

    def key(c: EntryCheck) -> float:
        return float("inf") if not c.passed and c.ratio is None else (c.ratio or 0.0)

    for c in checks:
        if c.entry not in out or key(c) > key(out[c.entry]):
            out[c.entry] = c
    return out
