"""Just past and just inside the 5 % / 2 ps bar on the arc kinds of cell set II, on synthetic runs (no
tool runs): a three-state enable arc and a disable arc (delay and transition, rise and fall, each side,
each term of the tolerance), an arc of two side-input states (the worst of them judged, in both
orders; one state past the bar among states inside it), and a timing sense declared against the runs.
"""
from __future__ import annotations

import numpy as np
import pytest

from benchwire.cells import CELLS
from benchwire.characterize.nldm import Conditions, arc_tasks
from benchwire.characterize.tasks import ArcPoint, Supply
from benchwire.measure import Edge, Thresholds
from benchwire.verify.arcs import arc_checks, worst_points

#: Multiples of the bar: 2 % and 10 % past fail (10 % past is 5.5 % on the 5 % bar), 2 % inside passes.
FACTORS = [(1.02, False), (1.10, False), (0.98, True)]
SIDES = {"high": +1, "low": -1}
REL, ABS = 0.05, 2e-12
COND = Conditions(Supply(1.8, 25.0), Thresholds(), None)
I1 = np.geomspace(5e-12, 1.5e-9, 5)
I2 = np.geomspace(0.5e-15, 0.19e-12, 4)
EBUFN, MUX = CELLS["bw_ebufn_1"], CELLS["bw_mux2_1"]


def arc_of(cell, label):
    return next(a for a in cell.arcs if a.label == label)


def value(table: str, tr: float, ld: float) -> float:
    """A smooth, linear-in-both-axes value (s) per table, every one different: bilinear lookup is exact."""
    k = {"cell_rise": 1.0, "cell_fall": 1.3, "rise_transition": 1.7, "fall_transition": 2.1}[table]
    return k * (8e-12 + 0.3 * tr + 3e3 * ld)


def tables(one_d: bool = False) -> dict:
    if one_d:
        return {"index_1": I1, **{t: np.array([value(t, tr, 0.0) for tr in I1]) for t in
                                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    return {"index_1": I1, "index_2": I2, **{t: np.array([[value(t, tr, ld) for ld in I2] for tr in I1]) for t in
                                             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


def attrs(arc) -> dict:
    return {arc.related_pin: {"max_transition": float(I1[-1])},
            arc.pin: {"max_transition": float(I1[-1]), "max_capacitance": float(I2[-1])}}


def runs(cell, arc, points, off=None, scale: float = 1.0) -> list[ArcPoint]:
    """Exact runs at ``points``; ``off`` = (table, index of the run) is moved by ``scale``; an enable
    run's output moves by the full swing toward its edge."""
    tasks = [t for tr, ld in points for t in arc_tasks(cell, arc, "x.spice", [tr], [ld], COND)]
    out = []
    for k, t in enumerate(tasks):
        e = t.out_edge.value
        d, s = value(f"cell_{e}", t.transition, t.load), value(f"{e}_transition", t.transition, t.load)
        if off and off[1] == k:
            d, s = (d * scale, s) if off[0].startswith("cell") else (d, s * scale)
        move = 1.8 if t.out_edge is Edge.RISE else -1.8
        out.append(ArcPoint(t, d, s, 0.0, out_change=move if arc.timing_type.value != "three_state_disable" else 0.0))
    return out


def scale_for(table_value: float, side: int, term: str, factor: float) -> float:
    """Factor on the exact value (the table's) that makes the run's value put the table ``factor`` of the
    run's tolerance off it on ``side`` (the table higher: side +1), in the ``term`` of the tolerance
    (relative to the run's value, or the 2 ps floor)."""
    if term == "relative":
        return 1.0 / (1.0 + side * factor * REL)
    return (table_value - side * factor * ABS) / table_value


@pytest.mark.parametrize("label", ["TE_B->Z three_state_enable", "TE_B->Z three_state_disable"])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_three_state_tables_just_past_and_just_inside(label, table, side, factor, passes):
    """One run of one edge of a three-state arc off its table: that table alone fails, at 2 % and 10 % past
    the bar, each side; 2 % inside passes. The relative term at a slow point, the 2 ps floor at a fast one."""
    arc = arc_of(EBUFN, label)
    one_d = arc.timing_type.value == "three_state_disable"
    tab = {**tables(one_d), "timing_sense": arc.timing_sense.value, "timing_type": arc.timing_type.value, "when": ""}
    edge = table.split("_")[1] if table.startswith("cell") else table.split("_")[0]
    ran = set()
    for term, tr in (("relative", float(np.sqrt(I1[-2] * I1[-1]))), ("floor", float(np.sqrt(I1[0] * I1[1])))):
        points = [(tr, 0.0 if one_d else float(np.sqrt(I2[0] * I2[1])))]
        exact = runs(EBUFN, arc, points)
        k = next(i for i, p in enumerate(exact) if p.task.out_edge.value == edge)
        measured = value(table, exact[k].task.transition, exact[k].task.load)
        if term == "relative" and REL * measured < ABS or term == "floor" and REL * measured > ABS:
            continue                                   # this point's tolerance is the other term
        held = runs(EBUFN, arc, points, (table, k), scale_for(measured, SIDES[side], term, factor))
        checks, _ = arc_checks(tab, attrs(arc), arc.related_pin, arc.pin, held, exact, 1.8, "synthetic", arc.label)
        bad = {c.entry for c in checks if not c.passed}
        assert bad == (set() if passes else {table}), (term, bad)
        ran.add(term)
    assert ran == {"relative", "floor"}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_the_worst_of_two_states_is_judged_in_either_order(order, side, factor, passes):
    """A0->X of the MUX2 runs both states of A1; the table holds the slower. The slower state off the table
    by ``factor`` of the tolerance fails; the faster state far below the table (10 % under) never fails
    and never hides the other; the runs in either order give the same verdict."""
    arc = arc_of(MUX, "A0->X")
    tab = {**tables(), "timing_sense": "positive_unate", "timing_type": "combinational", "when": ""}
    points = [(float(np.sqrt(I1[-2] * I1[-1])), float(np.sqrt(I2[-2] * I2[-1])))]
    held = runs(MUX, arc, points)
    slow = (("A1", 1), ("S", 0))
    for k, p in enumerate(held):
        if p.task.side_inputs != slow:               # the other state: 10 % faster than the table
            held[k] = ArcPoint(p.task, 0.9 * p.delay, 0.9 * p.transition, 0.0, out_change=p.out_change)
        elif p.task.out_edge is Edge.RISE:
            m = p.delay
            held[k] = ArcPoint(p.task, m * scale_for(m, SIDES[side], "relative", factor), p.transition, 0.0,
                               out_change=p.out_change)
    checks, _ = arc_checks(tab, attrs(arc), "A0", "X", held[::order], runs(MUX, arc, points), 1.8, "synthetic")
    bad = {c.entry for c in checks if not c.passed}
    assert bad == (set() if passes else {"cell_rise"})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_takes_the_larger_delay_and_transition_in_either_order(order):
    arc = arc_of(MUX, "A0->X")
    pts = runs(MUX, arc, [(1e-10, 1e-14)])
    a = [p for p in pts if p.task.in_edge is Edge.RISE]
    a = [ArcPoint(a[0].task, 10e-12, 30e-12, 0.0, out_change=1.8), ArcPoint(a[1].task, 20e-12, 25e-12, 0.0,
                                                                               out_change=1.8)]
    (w,) = worst_points(a[::order])
    assert (w.delay, w.transition) == (20e-12, 30e-12)


def test_three_state_sense_declared_against_the_runs():
    """The enable arc declared positive_unate (its runs start with TE_B falling): the sense check fails; an
    enable run whose output stopped short of the rail fails it too."""
    arc = arc_of(EBUFN, "TE_B->Z three_state_enable")
    points = [(1e-10, 1e-14)]
    good = runs(EBUFN, arc, points)
    tab = {**tables(), "timing_type": "three_state_enable", "when": ""}
    for sense, ok in (("negative_unate", True), ("positive_unate", False)):
        checks, _ = arc_checks({**tab, "timing_sense": sense}, attrs(arc), "TE_B", "Z", good, good, 1.8, "s", arc.label)
        assert next(c for c in checks if c.entry == "timing_sense").passed is ok
    short = [ArcPoint(p.task, p.delay, p.transition, 0.0, out_change=0.3 * p.out_change) for p in good]
    checks, _ = arc_checks({**tab, "timing_sense": "negative_unate"}, attrs(arc), "TE_B", "Z", short, good, 1.8, "s",
                           arc.label)
    assert not next(c for c in checks if c.entry == "timing_sense").passed
