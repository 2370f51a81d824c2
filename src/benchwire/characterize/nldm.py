"""NLDM tables of one arc kind, returned as arrays keyed by Liberty table names (SI units)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import Arc, Cell, TimingSense
from ..errors import CheckError
from ..measure import Edge, Thresholds
from ..spice.models import ModelSet
from .tasks import DISABLE, ArcPoint, ArcTask, Supply, run_tasks

#: Twelve transitions in equal ratios (1.68) from below a ring stage's slew up to the kit's 1.5 ns limit.
_EVEN = np.geomspace(5e-12, 1.5e-9, 12)
#: Default input transitions (s): those twelve, and a knot at the geometric middle of each of the two
#: slowest intervals (0.689 and 1.157 ns), fourteen in all. Chosen by measured interpolation error: direct
#: ngspice (both edges) at 1092 points per arc of every cell (24 transitions across 0.3-1.5 ns by 33
#: loads, and 300 random over the grid) and 800 more per inverter and NAND2 arc at 0.5-1.5 ns, 1.2-30 fF,
#: against each candidate's tables. Worst ratio to the 5 % / 2 ps tolerance, always cell_fall (slow
#: inputs: the output starts to move before the input crosses its trip point, and the delay bends with
#: load and transition): twelve in equal ratios 1.18 (bw_inv_4 at 1.24 ns, 9.8 fF; bw_inv_1, bw_inv_2,
#: bw_nand2_1 over 1 too); thirteen and fourteen in equal ratios 1.09 and 1.00; twelve and a knot at
#: 1.157 ns 0.75 (bw_inv_2 at 0.74 ns, 3.3 fF, in the third slowest row, outside verify's dense probe);
#: these fourteen 0.69 (bw_inv_4 at 1.35 ns, 10.3 fF), every row below the two slowest at most 0.51,
#: every other table at most 0.33.
DEFAULT_TRANSITIONS = tuple(sorted(float(x) for x in (*_EVEN, *np.sqrt(_EVEN[-3:-1] * _EVEN[-2:]))))
#: Default loads (F): from below one inverter input up to the kit inv_1's maximum capacitance.
#: Twelve points (ratio 1.71): with nine, bw_inv_4's cell_fall missed a held-out point at
#: 1.39 ns / 14.6 fF by 1.07 of its tolerance (bilinear interpolation across a strongly curved
#: delay-load relation at slow inputs); with twelve its worst there was 0.62 (at the 12 held-out points
#: of the time; the denser checks since found the slow-ramp misses the transition knots above remove).
DEFAULT_LOADS = tuple(float(x) for x in np.geomspace(0.5e-15, 0.19e-12, 12))


@dataclass(frozen=True)
class Conditions:
    """What every task of a characterisation shares."""

    supply: Supply
    thresholds: Thresholds
    models: ModelSet


def out_edge_for(arc: Arc, in_edge: Edge) -> Edge:
    """Output edge caused by ``in_edge`` on a unate arc."""
    if arc.timing_sense is TimingSense.POSITIVE_UNATE:
        return in_edge
    if arc.timing_sense is TimingSense.NEGATIVE_UNATE:
        return in_edge.opposite
    raise ValueError(f"arc {arc.related_pin}->{arc.pin}: non_unate arcs need both edges named")


def is_one_d(arc: Arc) -> bool:
    """True for an arc whose tables depend on the input transition only: a three-state disable arc
    (its output is held by an ideal source, so the load does not enter)."""
    return arc.timing_type.value == DISABLE


def arc_tasks(cell: Cell, arc: Arc, netlist: Path, transitions, loads, cond: Conditions) -> list[ArcTask]:
    """Every (case, transition, load) task of an arc, cases outermost (each its input edge, output
    edge and side-input state: :attr:`benchwire.cells.Arc.all_cases`), then transitions.

    A disable arc runs once per transition (``load`` 0: its output is held, the load does not enter).
    """
    tasks = []
    one_d = is_one_d(arc)
    for case in arc.all_cases:
        for tr in transitions:
            for ld in ((0.0,) if one_d else loads):
                tasks.append(
                    ArcTask(
                        cell=cell.name, netlist=str(netlist), related_pin=arc.related_pin, pin=arc.pin,
                        in_edge=case.in_edge, out_edge=case.out_edge, transition=float(tr),
                        load=float(ld), supply=cond.supply, thresholds=cond.thresholds,
                        models=cond.models, side_inputs=case.side_inputs, kind=arc.timing_type.value,
                    )
                )
    return tasks


def state_label(side: tuple[tuple[str, int], ...]) -> str:
    """A side-input state as text: ``"A1=1 S=0"`` (``"-"`` for none)."""
    return " ".join(f"{p}={lvl}" for p, lvl in side) or "-"


def case_tables(points: list[ArcPoint], transitions, loads) -> dict[tuple[str, str], dict[str, np.ndarray]]:
    """The tables of each case alone: (output edge, state label) -> {``cell_<edge>``, and
    ``<edge>_transition`` where measured}, each ``(len(transitions), len(loads))`` (s).

    Raises
    ------
    CheckError
        When a case lacks a point of the grid, or has two at one knot.
    """
    out: dict[tuple[str, str], dict[str, np.ndarray]] = {}
    for p in points:
        e = p.task.out_edge.value
        key = (e, state_label(p.task.side_inputs))
        tabs = out.setdefault(key, {f"cell_{e}": np.full((len(transitions), len(loads)), np.nan),
                                    f"{e}_transition": np.full((len(transitions), len(loads)), np.nan)})
        i, j = transitions.index(p.task.transition), loads.index(p.task.load)
        if not np.isnan(tabs[f"cell_{e}"][i, j]):
            raise CheckError(f"{e} tables, state {key[1]}: two points at transition {transitions[i]:.4g} s, "
                             f"load {loads[j]:.4g} F")
        tabs[f"cell_{e}"][i, j] = p.delay
        tabs[f"{e}_transition"][i, j] = np.nan if p.transition is None else p.transition
    for (e, st), tabs in out.items():
        missing = int(np.isnan(tabs[f"cell_{e}"]).sum())
        if missing:
            raise CheckError(f"{e} tables, state {st}: incomplete, {missing} points missing")
        if np.isnan(tabs[f"{e}_transition"]).all():
            del tabs[f"{e}_transition"]
    return out


def tables_from_points(points: list[ArcPoint], transitions, loads) -> dict[str, np.ndarray]:
    """Arrange measured points into Liberty tables ``cell_rise``, ``cell_fall``,
    ``rise_transition``, ``fall_transition`` (index_1 transition, index_2 load).

    Where several side-input states drive one output edge, each table keeps at every knot the
    largest value over them (the worst case: the slower delay, the slower transition). Points of a
    disable arc (load 0, no transition) give 1-D delay tables over ``index_1`` and no ``index_2``.
    """
    one_d = bool(points) and all(p.task.kind == DISABLE for p in points)
    loads = [0.0] if one_d else list(loads)
    out: dict[str, np.ndarray] = {"index_1": np.asarray(transitions, float)}
    if not one_d:
        out["index_2"] = np.asarray(loads, float)
    per_case = case_tables(points, list(transitions), loads)
    for edge in (Edge.RISE, Edge.FALL):
        mine = [tabs for (e, _), tabs in per_case.items() if e == edge.value]
        if not mine:
            raise CheckError(f"{edge.value} tables incomplete: no point of that output edge")
        for name in (f"cell_{edge.value}", f"{edge.value}_transition"):
            if name in mine[0]:
                worst = np.max(np.stack([t[name] for t in mine]), axis=0)
                out[name] = worst[:, 0] if one_d else worst
    return out


def worst_states(points: list[ArcPoint], transitions, loads) -> dict[str, dict[str, int]]:
    """For each table, how many knots each side-input state is the worst (largest) at (pure).

    Returns
    -------
    dict
        table name -> {state label -> knots}; only tables with more than one state.
    """
    one_d = bool(points) and all(p.task.kind == DISABLE for p in points)
    per_case = case_tables(points, list(transitions), [0.0] if one_d else list(loads))
    out: dict[str, dict[str, int]] = {}
    for edge in ("rise", "fall"):
        mine = {st: tabs for (e, st), tabs in per_case.items() if e == edge}
        if len(mine) < 2:
            continue
        for name in (f"cell_{edge}", f"{edge}_transition"):
            labels = sorted(mine)
            stack = np.stack([mine[st][name] for st in labels])
            idx = np.argmax(stack, axis=0)
            out[name] = {st: int((idx == k).sum()) for k, st in enumerate(labels)}
    return out


def combinational_arc(cell: Cell, arc: Arc, netlist: Path, cond: Conditions,
                      transitions=DEFAULT_TRANSITIONS, loads=DEFAULT_LOADS,
                      workers: int | None = None) -> dict[str, np.ndarray]:
    """Characterise one combinational arc.

    Returns
    -------
    dict
        ``index_1`` (s), ``index_2`` (F), ``cell_rise``, ``cell_fall``,
        ``rise_transition``, ``fall_transition`` (s), each ``(len(index_1), len(index_2))``.
    """
    transitions, loads = list(transitions), list(loads)
    points = run_tasks(arc_tasks(cell, arc, netlist, transitions, loads, cond), workers,
                       f"characterize: {cell.name} {arc.related_pin}->{arc.pin}")
    return tables_from_points(points, transitions, loads)
