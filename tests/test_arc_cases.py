"""Every side-input state a cell's function allows is simulated for each arc and edge, and each table
keeps the worst (largest) of them; the three-state arcs run the cases their Liberty tables name."""
from __future__ import annotations

import itertools

import numpy as np
import pytest

from benchwire.cells import CELLS, Case, TimingType
from benchwire.characterize.nldm import arc_tasks, tables_from_points, worst_states
from benchwire.characterize.tasks import ArcPoint
from benchwire.logic import parse_function
from benchwire.measure import Edge


def allowed_states(function: str, pin: str, inputs: tuple[str, ...]) -> dict[Edge, set]:
    """Brute force over the function: for each output edge an input edge of ``pin`` can cause, every
    state of the other inputs in which it does (an independent enumeration of cells.py's)."""
    f = parse_function(function)
    others = [p for p in inputs if p != pin]
    out: dict[Edge, set] = {Edge.RISE: set(), Edge.FALL: set()}
    for values in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, values))
        lo, hi = f.eval({**env, pin: 0}), f.eval({**env, pin: 1})
        if lo != hi:
            for in_edge in (Edge.RISE, Edge.FALL):
                rising_out = (hi > lo) == (in_edge is Edge.RISE)
                out[Edge.RISE if rising_out else Edge.FALL].add((in_edge, tuple(sorted(env.items()))))
    return out


@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if not any(a.is_three_state for a in c.arcs)])
def test_every_allowed_state_is_simulated(name):
    cell = CELLS[name]
    out = cell.outputs[0]
    inputs = tuple(p.name for p in cell.inputs)
    for pin in inputs:
        want = allowed_states(out.function, pin, inputs)
        got: dict[Edge, set] = {Edge.RISE: set(), Edge.FALL: set()}
        for arc in (a for a in cell.arcs if a.related_pin == pin):
            for c in arc.all_cases:
                got[c.out_edge].add((c.in_edge, tuple(sorted(c.side_inputs))))
        assert got == want, f"{name} {pin}"


def test_mux2_select_groups_hold_one_state_each_and_data_arcs_two():
    arcs = {a.label: a for a in CELLS["bw_mux2_1"].arcs}
    assert {len({c.side_inputs for c in a.all_cases}) for k, a in arcs.items() if k.startswith("A")} == {2}
    assert arcs["S->X positive_unate"].when == "!A0&A1" and arcs["S->X negative_unate"].when == "A0&!A1"


def test_ebufn_three_state_cases():
    arcs = {a.label: a for a in CELLS["bw_ebufn_1"].arcs}
    en, dis = arcs["TE_B->Z three_state_enable"], arcs["TE_B->Z three_state_disable"]
    assert en.timing_type is TimingType.THREE_STATE_ENABLE and en.timing_sense.value == "negative_unate"
    assert set(en.all_cases) == {Case(Edge.FALL, Edge.RISE, (("A", 1),)), Case(Edge.FALL, Edge.FALL, (("A", 0),))}
    assert dis.timing_sense.value == "positive_unate"
    # cell_rise of a disable arc is 0 -> Z: the cell drove 0 (A = 0) before the edge
    assert set(dis.all_cases) == {Case(Edge.RISE, Edge.RISE, (("A", 0),)), Case(Edge.RISE, Edge.FALL, (("A", 1),))}
    assert CELLS["bw_ebufn_1"].pin("Z").three_state == "TE_B"


def _points(arc, cond, trs, lds, value):
    tasks = arc_tasks(CELLS["bw_mux2_1"], arc, "x.spice", trs, lds, cond)
    return [ArcPoint(t, value(t), 2 * value(t), 0.0) for t in tasks]


@pytest.mark.parametrize("order", [1, -1])
def test_table_keeps_the_worst_state_in_either_order(order, cond_stub):
    """Two states of unequal delay, in both orders of the runs: each knot keeps the larger."""
    arc = next(a for a in CELLS["bw_mux2_1"].arcs if a.label == "A0->X")
    trs, lds = [1e-11, 1e-10], [1e-15, 1e-14]
    slow = (("A1", 1), ("S", 0))

    def value(t):
        base = 1e-11 + t.transition + 1e3 * t.load
        return base * (1.3 if t.side_inputs == slow else 1.0)

    pts = _points(arc, cond_stub, trs, lds, value)[::order]
    tab = tables_from_points(pts, trs, lds)
    for i, tr in enumerate(trs):
        for j, ld in enumerate(lds):
            want = 1.3 * (1e-11 + tr + 1e3 * ld)
            assert tab["cell_rise"][i, j] == pytest.approx(want) and tab["cell_fall"][i, j] == pytest.approx(want)
            assert tab["rise_transition"][i, j] == pytest.approx(2 * want)
    assert worst_states(pts, trs, lds)["cell_rise"] == {"A1=0 S=0": 0, "A1=1 S=0": 4}


@pytest.fixture
def cond_stub():
    from benchwire.characterize.nldm import Conditions
    from benchwire.characterize.tasks import Supply
    from benchwire.measure import Thresholds
    return Conditions(Supply(1.8, 25.0), Thresholds(), None)


def test_disable_points_make_one_d_tables(cond_stub):
    arc = next(a for a in CELLS["bw_ebufn_1"].arcs if a.label == "TE_B->Z three_state_disable")
    trs = [1e-11, 1e-10, 1e-9]
    tasks = arc_tasks(CELLS["bw_ebufn_1"], arc, "x.spice", trs, [1e-15, 1e-14], cond_stub)
    assert {t.load for t in tasks} == {0.0} and len(tasks) == 2 * len(trs)
    pts = [ArcPoint(t, (3 if t.out_edge is Edge.RISE else 5) * t.transition,
                    (7 if t.out_edge is Edge.RISE else 11) * t.transition, 0.0) for t in tasks]
    tab = tables_from_points(pts, trs, [1e-15, 1e-14])
    assert "index_2" not in tab
    np.testing.assert_allclose(tab["cell_rise"], 3 * np.array(trs))
    np.testing.assert_allclose(tab["cell_fall"], 5 * np.array(trs))
    np.testing.assert_allclose(tab["rise_transition"], 7 * np.array(trs))
    np.testing.assert_allclose(tab["fall_transition"], 11 * np.array(trs))
