"""NLDM tables of one arc kind, returned as arrays keyed by Liberty table names (SI units)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import Arc, Cell, TimingSense
from ..errors import CheckError
from ..measure import Edge, Thresholds
from ..spice.models import ModelSet
from .tasks import ArcPoint, ArcTask, Supply, run_tasks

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


def arc_tasks(cell: Cell, arc: Arc, netlist: Path, transitions, loads, cond: Conditions) -> list[ArcTask]:
    """Every (input edge, transition, load) task of a combinational arc, transitions outermost."""
    tasks = []
    for in_edge in (Edge.RISE, Edge.FALL):
        for tr in transitions:
            for ld in loads:
                tasks.append(
                    ArcTask(
                        cell=cell.name, netlist=str(netlist), related_pin=arc.related_pin, pin=arc.pin,
                        in_edge=in_edge, out_edge=out_edge_for(arc, in_edge), transition=float(tr),
                        load=float(ld), supply=cond.supply, thresholds=cond.thresholds,
                        models=cond.models, side_inputs=arc.side_inputs,
                    )
                )
    return tasks


def tables_from_points(points: list[ArcPoint], transitions, loads) -> dict[str, np.ndarray]:
    """Arrange measured points into Liberty tables ``cell_rise``, ``cell_fall``,
    ``rise_transition``, ``fall_transition`` (index_1 transition, index_2 load)."""
    n1, n2 = len(transitions), len(loads)
    out: dict[str, np.ndarray] = {
        "index_1": np.asarray(transitions, float),
        "index_2": np.asarray(loads, float),
    }
    for edge in (Edge.RISE, Edge.FALL):
        d = np.full((n1, n2), np.nan)
        s = np.full((n1, n2), np.nan)
        for p in points:
            if p.task.out_edge is not edge:
                continue
            i = transitions.index(p.task.transition)
            j = loads.index(p.task.load)
            d[i, j], s[i, j] = p.delay, p.transition
        if np.isnan(d).any():
            raise CheckError(f"{edge.value} tables incomplete: {int(np.isnan(d).sum())} points missing")
        out[f"cell_{edge.value}"] = d
        out[f"{edge.value}_transition"] = s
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
