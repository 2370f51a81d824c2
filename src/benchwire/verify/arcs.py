"""Checks of one arc's Liberty entries against its direct runs, for every arc kind (pure functions).

A unate combinational arc compares each run with the table its input edge maps to under the
declared ``timing_sense``; an arc of several side-input states first keeps, at each point and
edge, the worst (largest) value over the states, as its tables do; a three-state arc compares each
run with the table of the output edge its case names, and checks its declared sense and that the
enable runs drove the output from high impedance to the rail.
"""
from __future__ import annotations

from dataclasses import replace

from ..characterize.tasks import DISABLE, ENABLE, ArcPoint
from ..measure import Edge
from .compare import ABS_TOL, REL_TOL, Comparison, tolerance
from .entries import (MOVED, EntryCheck, check_limit, check_monotone, check_sense, compare_declared,
                      table_checks)
from .interp import lookup

#: The tables checked for being non-decreasing in load.
MONOTONE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: The input edge that starts each three-state arc kind, as its declared sense states it.
THREE_STATE_SENSE = {"negative_unate": Edge.FALL, "positive_unate": Edge.RISE}


def worst_points(points: list[ArcPoint]) -> list[ArcPoint]:
    """One point per (transition, load, input edge, output edge): the largest delay and the largest
    transition over the side-input states run there (each on its own), as the tables keep them.

    Points of one state pass through unchanged; the order is that of each group's first point.
    """
    groups: dict[tuple, list[ArcPoint]] = {}
    for p in points:
        t = p.task
        groups.setdefault((t.transition, t.load, t.in_edge, t.out_edge), []).append(p)
    out = []
    for ps in groups.values():
        if len(ps) == 1:
            out.append(ps[0])
            continue
        slow = max(ps, key=lambda p: p.delay)
        tr = [p.transition for p in ps if p.transition is not None]
        out.append(replace(slow, transition=max(tr) if tr else None,
                           out_change=min((p.out_change for p in ps), key=abs)))
    return out


def compare_by_case(tables: dict, measured: list[ArcPoint], rel: float = REL_TOL,
                    floor: float = ABS_TOL) -> list[Comparison]:
    """Look each run of a three-state arc up in the table of the output edge its case names (a
    disable run has a delay only; a 1-D table ignores the load)."""
    out = []
    for p in measured:
        e = p.task.out_edge.value
        pairs = [(f"cell_{e}", p.delay)] + ([(f"{e}_transition", p.transition)] if p.transition is not None else [])
        for table, value in pairs:
            if table not in tables:
                out.append(Comparison(table, p.task.transition, p.task.load, value, float("nan"),
                                      tolerance(value, rel, floor)))
                continue
            pred = lookup(tables, table, p.task.transition, p.task.load)
            out.append(Comparison(table, p.task.transition, p.task.load, value, pred, tolerance(value, rel, floor)))
    return out


def check_three_state(declared: str, timing_type: str, points: list[ArcPoint], vdd: float,
                      where: str) -> EntryCheck:
    """A three-state arc's ``timing_sense`` against its runs: every run starts with the input edge the
    sense names (negative_unate: falling), and every enable run moved its output by more than
    :data:`benchwire.verify.entries.MOVED` of ``vdd`` toward the rail of its output edge."""
    edges = {p.task.in_edge for p in points}
    seen = ("negative_unate" if edges == {Edge.FALL} else "positive_unate" if edges == {Edge.RISE} else "mixed")
    moved = all((p.out_change > MOVED * vdd) if p.task.out_edge is Edge.RISE else (p.out_change < -MOVED * vdd)
                for p in points) if timing_type == ENABLE else True
    if not moved:
        seen += " (an enable run left its output short of the rail)"
    return EntryCheck("timing_sense", where, declared, seen, None, seen == declared,
                      f"{len(points)} direct runs of {timing_type}")


def arc_checks(tab: dict, attrs: dict, related_pin: str, pin: str, held: list, limit: list, vdd: float,
               label: str, where: str | None = None) -> tuple[list[EntryCheck], list]:
    """Every check of one arc's Liberty entries against its direct runs (pure).

    Parameters
    ----------
    tab : dict
        The arc's tables as :func:`benchwire.liberty.reader.read_arc_tables` returns them (SI).
    attrs : dict
        Pin -> its attributes (:func:`benchwire.liberty.reader.read_pin_attrs`).
    related_pin, pin : str
        The arc.
    held, limit : list of ArcPoint
        Direct runs at held-out points (every side-input state of each), and at the points on the
        declared limit lines.
    vdd : float
        Supply (V), for the timing-sense check.
    label : str
        How the held-out points were chosen, for the table checks' detail.
    where : str, optional
        The arc's name in the checks (:attr:`benchwire.cells.Arc.label`); ``"A->Y"`` by default.

    Returns
    -------
    checks : list of EntryCheck
        Timing sense; each table's worst held-out point (5 % or 2 ps); each 2-D table non-decreasing
        in load; ``max_transition`` of both pins (the output's when declared) and ``max_capacitance``
        (not for a disable arc: its output takes no load).
    comps : list of Comparison
        The held-out comparisons.

    Raises
    ------
    ValueError
        On a combinational timing sense that implies no single output edge.
    """
    where = where or f"{related_pin}->{pin}"
    sense, ttype = tab["timing_sense"], tab["timing_type"]
    held_w, limit_w = worst_points(held), worst_points(limit)
    if ttype in (ENABLE, DISABLE):
        checks = [check_three_state(sense, ttype, held_w, vdd, where)]
        comps = compare_by_case(tab, held_w, REL_TOL, ABS_TOL)
        corner_comps = compare_by_case(tab, limit_w, REL_TOL, ABS_TOL)
    else:
        checks = [check_sense(sense, held_w, vdd, where)]
        comps = compare_declared(tab, sense, held_w, REL_TOL, ABS_TOL)
        corner_comps = compare_declared(tab, sense, limit_w, REL_TOL, ABS_TOL)
    checks += table_checks(comps, where, label)
    if "index_2" in tab:
        checks += [check_monotone(tab[t], tab["index_1"], tab["index_2"], t, where) for t in MONOTONE_TABLES if t in tab]
    grid_tr = float(tab["index_1"][-1])
    checks.append(check_limit("max_transition", related_pin, attrs[related_pin]["max_transition"], grid_tr,
                              corner_comps))
    out_tr = attrs[pin].get("max_transition")
    if out_tr is not None and "index_2" in tab:
        checks.append(check_limit("max_transition", pin, out_tr, grid_tr, corner_comps))
    if "index_2" in tab:
        checks.append(check_limit("max_capacitance", pin, attrs[pin]["max_capacitance"], float(tab["index_2"][-1]),
                                  corner_comps))
    return checks, comps
