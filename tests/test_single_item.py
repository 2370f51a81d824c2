"""Checks over several items, each with one item just past its bar while the rest pass, on each side
and for each term of the verdict: the verdict fails and names that item (and passes when that item is
just inside). The items: arcs and pins of cells in verify (and its limit points), the kit-peer cells,
the rings, the path's two input edges, the device tables.

"Just past" is 2 % past the bar, so a bar widened by 5 % lets the item through (tests/test_widen_bars.py
applies that widening to a copy of the code, and drops an item from each verdict, and sees these fail).
verify_cell itself runs here on the committed Liberty with every direct run replaced by the table's own
value (a stand-in for ngspice), so its loop over arcs and pins is judged without a simulator.
"""
import re
from functools import lru_cache

import numpy as np
import pytest

from benchwire.cells import get_cell
from benchwire.characterize.tasks import ArcPoint, ArcTask, Supply
from benchwire.devices import accuracy
from benchwire.devices.accuracy import BARS, KIND, SCOPES, Accuracy, scope_stats
from benchwire.devices.stage import Outcome, table_failures
from benchwire.devices.sweep import DeviceSpec
from benchwire.liberty.leaveout import left_out
from benchwire.liberty.reader import read_arc_tables, read_pin_attrs
from benchwire.measure import Edge, Thresholds
from benchwire.path import compare as path_compare
from benchwire.path.stage import EdgeComparison, edge_failures
from benchwire.ring import stage as ring_stage
from benchwire.ring.stage import RingComparison, ring_failures
from benchwire.spice.models import ModelSet
from benchwire.verify import compare, entries, peer
from benchwire.verify import stage as verify_stage
from benchwire.verify.entries import check_pin_caps
from benchwire.verify.interp import table_lookup
from benchwire.verify.peer import PeerError, median_abs
from benchwire.verify.pincheck import ChargeCheck
from benchwire.verify.record import cell_verdicts
from benchwire.verify.stage import VerifyResult, arc_checks, stage_failures

PAST, INSIDE = 1.02, 0.98
FACTORS = [(PAST, False), (INSIDE, True)]
SIDES = {"high": +1, "low": -1}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VDD = 1.8
MODELS = ModelSet(include="models.lib", digest="x", corner="tt")
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"


# The bars as the specification states them. The cases are built on these numbers, never on the code's
# constants, so a widened constant lets a case through.
REL_TOL, ABS_TOL, PIN_CAP_TOL, RING_TOL, PATH_TOL = 0.05, 2e-12, 0.05, 0.10, 0.10
PEER_BARS = {"extracted": 0.10, "plain": 0.25}
#: The device tables' bars, (scope, metric) -> limit (reports/devices.md).
DEVICE_BARS = {("every point", "worst"): 0.05, ("kit current < 1e-3 I_on", "worst"): 1e-3,
               (accuracy.REGIONS[0], "rms"): 0.02, (accuracy.REGIONS[0], "p95"): 0.04,
               (accuracy.REGIONS[1], "rms"): 0.05, (accuracy.REGIONS[1], "p95"): 0.08,
               (accuracy.REGIONS[2], "rms"): 0.05, (accuracy.REGIONS[2], "worst"): 0.25,
               (accuracy.REGIONS[3], "worst"): 1e-8}


def tolerance(measured: float) -> float:
    return max(REL_TOL * abs(measured), ABS_TOL)


def test_bars_are_the_ones_these_cases_are_built_on():
    """The code's bars are the stated ones (the cases below are built on the stated ones)."""
    assert (compare.REL_TOL, compare.ABS_TOL, entries.PIN_CAP_TOL, ring_stage.TOLERANCE, path_compare.TOLERANCE) == (
        REL_TOL, ABS_TOL, PIN_CAP_TOL, RING_TOL, PATH_TOL)
    assert peer.PEER_BARS == PEER_BARS
    assert {(b.scope, b.metric): b.limit for b in BARS} == DEVICE_BARS


def measured_for(predicted: float, side: int, term: str, factor: float) -> float:
    """A measured value the table value ``predicted`` misses by ``factor`` of the tolerance: above it
    (side +1) or below it (-1), where 5 % of the value (term ``relative``) or 2 ps (``2 ps``) governs."""
    if term == "relative":
        m = predicted / (1 + side * factor * REL_TOL)
    else:
        m = predicted - side * factor * ABS_TOL
    tol = tolerance(m)
    assert tol == (REL_TOL * abs(m) if term == "relative" else ABS_TOL), "the case is not on its term"
    # the stated tolerance, not the code's: a widened one lets the case through
    assert (predicted - m) / tol == pytest.approx(side * factor, rel=1e-9)
    return m


def edge_of(table: str) -> Edge:
    """Input edge of a negative-unate arc whose output edge is the table's."""
    return Edge.FALL if "rise" in table else Edge.RISE


def field_of(table: str) -> str:
    return "delay" if table.startswith("cell_") else "transition"


# ============================================================================ verify: pure, synthetic cells

T2, L2 = np.array([10e-12, 1.5e-9]), np.array([1e-15, 0.19e-12])
CELLS = {"bw_inv_1": (("A", "Y"),), "bw_nand2_1": (("A", "Y"), ("B", "Y"))}
CAPS = {"rise_capacitance": 2.2e-15, "fall_capacitance": 2.0e-15, "capacitance": 2.1e-15}


def flat(value: float) -> dict:
    one = np.ones((2, 2))
    return {"index_1": T2, "index_2": L2, "timing_sense": "negative_unate", "timing_type": "combinational",
            **{t: value * one for t in TABLES}}


def run(rp: str, pin: str, in_edge: Edge, tr: float, load: float, value: float) -> ArcPoint:
    out = in_edge.opposite
    task = ArcTask(cell="c", netlist="n", related_pin=rp, pin=pin, in_edge=in_edge, out_edge=out, transition=tr,
                   load=load, supply=Supply(VDD, 25.0), thresholds=Thresholds(), models=MODELS)
    return ArcPoint(task=task, delay=value, transition=value, input_charge=0.0,
                    out_change=VDD if out is Edge.RISE else -VDD)


def runs(rp, pin, points, value) -> list[ArcPoint]:
    return [run(rp, pin, e, tr, ld, value) for tr, ld in points for e in (Edge.RISE, Edge.FALL)]


HELD = [(30e-12, 3e-15), (100e-12, 20e-15), (700e-12, 90e-15)]
LIMIT = [(1.5e-9, 30e-15), (200e-12, 0.19e-12)]


def synthetic_results(value: float, edit=None, caps=None) -> list[VerifyResult]:
    """Every cell of CELLS with flat tables at ``value`` and every direct run equal to it; ``edit(cell, rp,
    held, limit)`` may change one arc's runs; ``caps(cell, pin)`` gives (declared, measured) capacitances."""
    out = []
    for cell, arcs in CELLS.items():
        attrs = {"Y": {"max_capacitance": L2[-1]}}
        checks = []
        for rp, pin in arcs:
            attrs[rp] = {"max_transition": T2[-1]}
            held, limit = runs(rp, pin, HELD, value), runs(rp, pin, LIMIT, value)
            if edit:
                edit(cell, rp, held, limit)
            checks += arc_checks(flat(value), attrs, rp, pin, held, limit, VDD, "synthetic")[0]
        for rp, _ in arcs:
            declared, measured = caps(cell, rp) if caps else (dict(CAPS), dict(CAPS))
            checks += check_pin_caps(rp, declared, measured)
        out.append(VerifyResult(cell, checks, {}, all(c.passed for c in checks), 0.0, {}, {}))
    return out


def test_synthetic_cells_pass_every_check():
    for value in (200e-12, 20e-12):
        results = synthetic_results(value)
        assert stage_failures(results) == []
        assert sum(len(r.checks) for r in results) == 3 * (1 + 4 + 4 + 2) + 3 * 3


ARCS = [(cell, rp) for cell, arcs in CELLS.items() for rp, _ in arcs]


def left_rows(results: list[VerifyResult], checks_from: list[VerifyResult] | None = None) -> list[str]:
    """The PENDING.md rows of what the liberty stage leaves out after these results: each cell's verdict
    record (:func:`benchwire.verify.record.cell_verdicts`), then :func:`benchwire.liberty.leaveout.left_out`
    over the cell's arcs. ``checks_from`` gives each cell's checks instead (same order), for results
    that carry only peer medians."""
    rows = []
    for k, res in enumerate(results):
        cell = get_cell(res.cell)
        checks = (checks_from[k] if checks_from else res).checks
        record = {"cell": res.cell, **cell_verdicts(cell, checks, res.peer)}
        rows += [lo.row for lo in left_out(record, [(a.related_pin, a.pin) for a in cell.arcs])]
    return rows


def whole_or_arc(cell: str, rp: str) -> str:
    """The row of one missed arc: the whole cell when it is the cell's only arc."""
    return f"left-out-{cell}" if len(CELLS[cell]) == 1 else f"left-out-{cell}-{rp}-Y"


@pytest.mark.parametrize("cell, rp", ARCS)
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", ["relative", "2 ps"])
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_held_out_point_of_one_arc(cell, rp, table, side, term, factor, passes):
    """One held-out run of one arc of one cell off its table by ``factor`` of the tolerance (5 % of the
    value at 200 ps, the 2 ps floor at 20 ps), the table above or below it; every other run exact."""
    value = 200e-12 if term == "relative" else 20e-12
    m = measured_for(value, SIDES[side], term, factor)

    def edit(c, r, held, limit):
        if (c, r) == (cell, rp):
            k = next(i for i, p in enumerate(held) if p.task.in_edge is edge_of(table))
            held[k + 2] = ArcPoint(**{**held[k + 2].__dict__, field_of(table): m})

    results = synthetic_results(value, edit)
    assert stage_failures(results) == ([] if passes else [f"{cell} {table} at {rp}->Y"])
    # the liberty stage leaves out that arc alone (the whole cell when it is its only arc)
    assert left_rows(results) == ([] if passes else [whole_or_arc(cell, rp)])


@pytest.mark.parametrize("cell, rp", ARCS)
@pytest.mark.parametrize("point", [0, 1], ids=["at max_transition", "at max_capacitance"])
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("term", ["relative", "2 ps"])
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_limit_point_of_one_arc(cell, rp, point, table, side, term, factor, passes):
    """One run at one of an arc's two limit points off its table: that arc's limits fail (max_transition
    of its input, max_capacitance of its output), nothing else."""
    value = 200e-12 if term == "relative" else 20e-12
    m = measured_for(value, SIDES[side], term, factor)

    def edit(c, r, held, limit):
        if (c, r) == (cell, rp):
            k = 2 * point + (0 if edge_of(table) is Edge.RISE else 1)
            assert limit[k].task.in_edge is edge_of(table)
            limit[k] = ArcPoint(**{**limit[k].__dict__, field_of(table): m})

    results = synthetic_results(value, edit)
    failed = stage_failures(results)
    assert sorted(failed) == ([] if passes else [f"{cell} max_capacitance at Y", f"{cell} max_transition at {rp}"])
    # a limit names a pin, so its miss counts against every arc of that pin: max_capacitance of Y is on
    # every arc here, and the whole cell goes
    assert left_rows(results) == ([] if passes else [f"left-out-{cell}"])


@pytest.mark.parametrize("cell, rp", ARCS)
@pytest.mark.parametrize("key", ["rise_capacitance", "fall_capacitance", "capacitance"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_pin_capacitance_of_one_pin(cell, rp, key, side, factor, passes):
    """One declared capacitance (rise, fall or their mean) of one input pin off its measured value."""
    def caps(c, pin):
        declared = dict(CAPS)
        if (c, pin) == (cell, rp):
            declared[key] *= 1 + SIDES[side] * factor * PIN_CAP_TOL
        return declared, dict(CAPS)

    results = synthetic_results(200e-12, caps=caps)
    assert stage_failures(results) == ([] if passes else [f"{cell} {key} at {rp}"])
    assert left_rows(results) == ([] if passes else [f"left-out-{cell}"])


@pytest.mark.parametrize("order", ["first", "last"])
def test_a_failed_check_whose_ratio_is_not_a_number_is_not_hidden_by_a_passing_one(order):
    """A pin capacitance measured as NaN beside the other pin's passing one, in either order: the
    stage names the failed one."""
    good = check_pin_caps("A", dict(CAPS), dict(CAPS))
    bad = check_pin_caps("B", dict(CAPS), {**CAPS, "rise_capacitance": float("nan")})
    checks = good + bad if order == "last" else bad + good
    res = VerifyResult("bw_nand2_1", checks, {}, False, 0.0, {}, {})
    failed = stage_failures([res])
    assert "bw_nand2_1 rise_capacitance at B" in failed


# ============================================================================ verify_cell on the committed Liberty


@lru_cache(maxsize=None)
def liberty_of(lib, name: str) -> tuple[dict, dict]:
    """(arc -> tables, pin -> attributes) of cell ``name`` in ``lib``, read once."""
    cell = get_cell(name)
    return ({(a.related_pin, a.pin): read_arc_tables(lib, name, a.related_pin, a.pin) for a in cell.arcs},
            read_pin_attrs(lib, name))


def stand_in_pool(lib, perturb):
    """A run_pool for verify_cell: each arc run returns the tables' own values at its point, each charge
    check the declared capacitance; ``perturb(results)`` then edits them (a list of (kind, task, result))."""
    def pool(fn, jobs, workers=None, label=None):
        out = []
        for kind, task in jobs:
            tables, attrs = liberty_of(lib, task.cell)
            if kind == "charge":
                cap = attrs[task.related_pin][f"{task.in_edge.value}_capacitance"]
                out.append(ChargeCheck(task.related_pin, task.in_edge, cap))
                continue
            tab, e = tables[(task.related_pin, task.pin)], task.out_edge.value
            look = {f: table_lookup(tab["index_1"], tab["index_2"], tab[t], task.transition, task.load)
                    for f, t in (("delay", f"cell_{e}"), ("transition", f"{e}_transition"))}
            out.append(ArcPoint(task=task, input_charge=0.0, out_change=VDD if task.out_edge is Edge.RISE else -VDD,
                                **look))
        listed = [(kind, task, r) for (kind, task), r in zip(jobs, out)]
        perturb(listed)
        return [r for _, _, r in listed]

    return pool


def verify_with(kit, root, monkeypatch, name, perturb=lambda listed: None) -> VerifyResult:
    lib = root / "liberty" / LIB_NAME
    cell = get_cell(name)
    monkeypatch.setattr(verify_stage, "run_pool", stand_in_pool(lib, perturb))
    return verify_stage.verify_cell(kit, cell, root, lib)


@pytest.fixture(scope="module")
def inv2(kit, root):
    """bw_inv_2 verified with the stand-in: every check passes."""
    mp = pytest.MonkeyPatch()
    try:
        return verify_with(kit, root, mp, "bw_inv_2")
    finally:
        mp.undo()


def on_limit(task, attrs) -> bool:
    return task.transition == attrs[task.related_pin]["max_transition"] or \
        task.load == attrs[task.pin]["max_capacitance"]


def test_stand_in_verify_passes_every_check(kit, root, monkeypatch, inv2):
    res = verify_with(kit, root, monkeypatch, "bw_nor2_1")
    assert res.held_out_pass and inv2.held_out_pass
    assert stage_failures([res, inv2]) == []
    # every check of both arcs and both pins was made
    assert {(c.entry, c.where) for c in res.checks} >= {(t, w) for t in TABLES for w in ("A->Y", "B->Y")} | {
        (k, p) for k in ("rise_capacitance", "fall_capacitance", "capacitance") for p in "AB"}


#: Tables judged by their relative term on the committed bw_nor2_1 (a held-out point at its largest
#: value) and by the 2 ps floor (at its smallest: the fall tables reach below 40 ps).
TERM_OF = {"cell_rise": "relative", "rise_transition": "relative", "cell_fall": "2 ps", "fall_transition": "2 ps"}


@pytest.mark.parametrize("rp", ["A", "B"])
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_verify_cell_one_arc_of_one_cell(kit, root, monkeypatch, inv2, rp, table, side, factor, passes):
    """bw_nor2_1 and bw_inv_2 verified; one held-out run of one arc of bw_nor2_1 off its table by ``factor``
    of the tolerance, above or below: the stage fails naming that table and arc alone."""
    term = TERM_OF[table]
    attrs = liberty_of(root / "liberty" / LIB_NAME, "bw_nor2_1")[1]

    def perturb(listed):
        mine = [k for k, (kind, task, r) in enumerate(listed) if kind == "arc" and task.related_pin == rp
                and task.in_edge is edge_of(table) and not on_limit(task, attrs)]
        pick = max if term == "relative" else min
        k = pick(mine, key=lambda k: abs(getattr(listed[k][2], field_of(table))))
        kind, task, r = listed[k]
        m = measured_for(getattr(r, field_of(table)), SIDES[side], term, factor)
        listed[k] = (kind, task, ArcPoint(**{**r.__dict__, field_of(table): m}))

    res = verify_with(kit, root, monkeypatch, "bw_nor2_1", perturb)
    assert [(c.entry, c.where) for c in res.checks if not c.passed] == ([] if passes else [(table, f"{rp}->Y")])
    assert stage_failures([res, inv2]) == ([] if passes else [f"bw_nor2_1 {table} at {rp}->Y"])
    assert left_rows([res, inv2]) == ([] if passes else [f"left-out-bw_nor2_1-{rp}-Y"])


@pytest.mark.parametrize("rp", ["A", "B"])
@pytest.mark.parametrize("limit, table", [("max_transition", "cell_rise"), ("max_capacitance", "fall_transition")])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_verify_cell_one_limit_point(kit, root, monkeypatch, inv2, rp, limit, table, side, factor, passes):
    """One run at one limit point of one arc of bw_nor2_1 off its table (the delay of a rising output at
    max_transition, the transition of a falling one at max_capacitance; the synthetic cases above take
    every table and both terms at both points): that arc's limit checks fail."""
    attrs = liberty_of(root / "liberty" / LIB_NAME, "bw_nor2_1")[1]

    def perturb(listed):
        def here(task):
            return (task.transition == attrs[rp]["max_transition"] if limit == "max_transition"
                    else task.load == attrs["Y"]["max_capacitance"])
        (k,) = [k for k, (kind, task, r) in enumerate(listed) if kind == "arc" and task.related_pin == rp
                and task.in_edge is edge_of(table) and here(task)]
        kind, task, r = listed[k]
        m = measured_for(getattr(r, field_of(table)), SIDES[side], "relative", factor)
        listed[k] = (kind, task, ArcPoint(**{**r.__dict__, field_of(table): m}))

    res = verify_with(kit, root, monkeypatch, "bw_nor2_1", perturb)
    bad = sorted((c.entry, c.where) for c in res.checks if not c.passed)
    assert bad == ([] if passes else [("max_capacitance", "Y"), ("max_transition", rp), ("max_transition", "Y")])
    failed = stage_failures([inv2, res])
    assert sorted(failed) == ([] if passes else ["bw_nor2_1 max_capacitance at Y", f"bw_nor2_1 max_transition at {rp}"])


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_verify_cell_one_pin(kit, root, monkeypatch, inv2, pin, edge, side, factor, passes):
    """One pin's charge-method capacitance of one edge off the declared one: that entry alone fails."""
    key = f"{edge.value}_capacitance"

    def perturb(listed):
        (k,) = [k for k, (kind, task, r) in enumerate(listed) if kind == "charge" and r.pin == pin and r.edge is edge]
        kind, task, r = listed[k]
        listed[k] = (kind, task, ChargeCheck(pin, edge, r.capacitance / (1 + SIDES[side] * factor * PIN_CAP_TOL)))

    res = verify_with(kit, root, monkeypatch, "bw_nor2_1", perturb)
    assert [(c.entry, c.where) for c in res.checks if not c.passed] == ([] if passes else [(key, pin)])
    assert stage_failures([inv2, res]) == ([] if passes else [f"bw_nor2_1 {key} at {pin}"])


@pytest.mark.parametrize("factor, failed", [(PAST, 1), (INSIDE, 0)])
def test_verify_stage_verdict_follows_one_arc(kit, make_run, monkeypatch, tmp_path, capsys, factor, failed):
    """The verify stage on bw_inv_2 and bw_nor2_1 (in a scratch checkout whose characterisation results
    are the committed tables) with one held-out run of B->Y cell_rise off its table by ``factor`` of the
    tolerance: it fails naming that arc, or passes. Either way it returns 0 (the run goes on to the
    liberty stage) and the command line's exit status follows the verdict."""
    from benchwire.cli import main
    from conftest import make_scratch, write_results

    scratch = make_scratch(tmp_path / "checkout")
    lib = scratch / "liberty" / LIB_NAME
    write_results(scratch, ("bw_inv_2", "bw_nor2_1"))

    def perturb(listed):
        mine = [k for k, (kind, task, r) in enumerate(listed) if kind == "arc" and task.cell == "bw_nor2_1"
                and task.related_pin == "B" and task.in_edge is Edge.FALL]
        if not mine:                                          # the pool of bw_inv_2
            return
        k = mine[len(mine) // 2]
        kind, task, r = listed[k]
        listed[k] = (kind, task, ArcPoint(**{**r.__dict__, "delay": measured_for(r.delay, +1, "relative", factor)}))

    monkeypatch.setattr(verify_stage, "run_pool", stand_in_pool(lib, perturb))
    run = make_run(scratch, ("bw_inv_2", "bw_nor2_1"))
    assert verify_stage.main(run) == 0
    out = capsys.readouterr().out
    assert ("verify: FAIL bw_nor2_1 cell_rise at B->Y" in out) is bool(failed)
    assert out.count("verify: FAIL") == failed
    assert run.log.outcomes["?"].verdict == ("fail" if failed else "pass")
    assert main(["--root", str(scratch), "verify", "--cell", "bw_inv_2", "--cell", "bw_nor2_1"]) == failed


# ============================================================================ kit peers: one cell of two


def peer_result(cell: str, medians: dict[str, float], sign: int) -> VerifyResult:
    """A verify result whose peer medians come from errors of sign ``sign`` (own cell slower: +1)."""
    peer = {}
    for kind, med in medians.items():
        errs = [PeerError(t, 1e-11, 1e-15, 100e-12 * (1 + sign * med), 100e-12) for t in TABLES]
        peer[kind] = median_abs(errs)
    return VerifyResult(cell, [], {}, True, 0.0, peer, {})


@pytest.mark.parametrize("cell", ["bw_inv_1", "bw_nand2_1"])
@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_peer_median_of_one_cell_of_two(cell, kind, side, factor, passes):
    """Both peer cells with both netlist kinds at half their bars but one median of one cell at ``factor``
    of its bar: the stage fails naming that cell and kind, whatever PENDING.md holds (no row makes a
    missed gate pass: the verdict takes none)."""
    results = []
    for c in ("bw_inv_1", "bw_nand2_1"):
        med = {k: 0.5 * PEER_BARS[k] for k in PEER_BARS}
        if c == cell:
            med[kind] = factor * PEER_BARS[kind]
        results.append(peer_result(c, med, SIDES[side]))
    failed = stage_failures(results)
    if passes:
        assert failed == []
    else:
        assert len(failed) == 1 and failed[0].startswith(f"{cell} peer median {kind} ")
        assert failed[0].endswith(f"over {100 * PEER_BARS[kind]:.0f} %")
    # every other check passing, the liberty stage leaves out that cell whole, and only it
    checks = {r.cell: r for r in synthetic_results(200e-12)}
    assert left_rows(results, [checks[r.cell] for r in results]) == ([] if passes else [f"left-out-{cell}"])


# ============================================================================ rings: one of several


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_ring_of_three(which, side, factor, passes):
    """Three rings, two 5 % off (one each way), one off by ``factor`` of the bar: it alone is named."""
    names = ("bw_inv_1", "bw_inv_2", "bw_inv_4")
    errs = [0.05, -0.05, 0.05]
    errs[which] = SIDES[side] * factor * RING_TOL
    rings = [RingComparison(n, 5, 2e9, 2e9 * (1 + e), "n", {}) for n, e in zip(names, errs)]
    failed = ring_failures(rings)
    assert failed == ([] if passes else [f"{names[which]} x5 {100 * errs[which]:+.2f} %"])


# ============================================================================ path: one input edge alone


@pytest.mark.parametrize("which", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_path_edge_alone(which, side, factor, passes):
    """The path delay of one input edge off by ``factor`` of the bar, the other edge exact."""
    edges = []
    for e, spice in (("rise", 310e-12), ("fall", 290e-12)):
        err = SIDES[side] * factor * PATH_TOL if e == which else 0.0
        edges.append(EdgeComparison(e, "fall" if e == "rise" else "rise", spice, spice * (1 + err), 1e-11, 1e-11))
    failed = edge_failures(edges)
    assert len(failed) == (0 if passes else 1)
    if not passes:
        assert failed[0].startswith(f"input {which} ")


# ============================================================================ device tables: one of eleven

N_BLOCK = 100
I_ON = 1e-4
SPECS = [DeviceSpec(d, w * 1e-6, 0.15e-6) for d in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
         for w in (0.42, 0.65, 1.0, 2.0, 3.0, 5.0)][:11]


def outcome(spec, bad=None, factor=1.0, sign=1) -> Outcome:
    """A table's check with one disjoint block of points per scope; bar ``bad`` ((scope, metric)) at
    ``factor`` of its stated limit (errors of sign ``sign``: the table above the kit for +1), every other
    bar at most half its limit."""
    errs, masks = [], {}
    for k, scope in enumerate(SCOPES):
        base = np.full(N_BLOCK, 0.5 * min(v for (sc, _), v in DEVICE_BARS.items() if sc == scope))
        if bad is not None and bad[0] == scope:
            x = factor * DEVICE_BARS[bad]
            if bad[1] == "rms":
                base[:] = x
            elif bad[1] == "p95":
                base[:10] = x
            else:
                base[0] = x
        errs.append(sign * base * I_ON)           # |kit| = I_ON: relative and absolute errors alike
        m = np.zeros(len(SCOPES) * N_BLOCK, bool)
        m[k * N_BLOCK:(k + 1) * N_BLOCK] = True
        masks[scope] = m
    err = np.concatenate(errs)
    stats = scope_stats(err, np.full(err.size, I_ON), I_ON, masks)
    acc = Accuracy(spec, stats, [], (0.0, 0.0, 0.0, 0.0))
    return Outcome(spec, acc, 1e-4, I_ON, 1e-18, 0, 0, 0, 0, "cell")


def test_eleven_tables_within_every_bar():
    assert len({s.name for s in SPECS}) == 11
    assert table_failures([outcome(s) for s in SPECS]) == {}


@pytest.mark.parametrize("bar", list(DEVICE_BARS), ids=lambda b: f"{b[0]}-{b[1]}")
@pytest.mark.parametrize("which", [0, 6, 10])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("factor, passes", FACTORS)
def test_one_device_table_of_eleven(bar, which, side, factor, passes):
    """Eleven tables, one with one bar (scope and metric: each term of the verdict) at ``factor`` of its
    limit, the table above or below the kit: that table alone misses, naming the scope and metric."""
    scope, metric = bar
    outs = [outcome(s, bar if k == which else None, factor, SIDES[side]) for k, s in enumerate(SPECS)]
    missed = table_failures(outs)
    if passes:
        assert missed == {}
    else:
        assert list(missed) == [SPECS[which].name]
        (line,) = missed[SPECS[which].name]
        assert line.startswith(f"{SPECS[which].name}: {scope}: {metric} "
                               + ("of |error| / I_on" if KIND[scope] == "abs" else "relative error")
                               + f" {factor * DEVICE_BARS[bar]:.3g} > ")
    got = [s for s in outs[which].accuracy.stats if s.scope == scope][0]
    assert getattr(got, metric) == pytest.approx(factor * DEVICE_BARS[bar], rel=1e-9)


def test_device_scopes_are_the_accuracy_modules():
    assert accuracy.SCOPES == SCOPES and len(BARS) == 9


# ============================================================================ the stages' exit status, one item past

# ring, path and devices main, with their tool runs replaced by synthetic comparisons (the verify stage's
# is test_verify_stage_exit_status_follows_one_arc above)


@pytest.mark.parametrize("factor, status", [(PAST, 1), (INSIDE, 0)])
def test_ring_stage_exit_status_follows_one_ring(make_run, monkeypatch, tmp_path, capsys, factor, status):
    from conftest import make_scratch

    errs = {"bw_inv_1": 0.05, "bw_inv_2": -factor * RING_TOL, "bw_inv_4": -0.05}
    monkeypatch.setattr(ring_stage, "compare", lambda kit, name, root, lib, n, work: RingComparison(
        name, n, 2e9, 2e9 * (1 + errs[name]), "n", {}))
    run = make_run(make_scratch(tmp_path / "checkout"), tuple(errs))
    assert ring_stage.main(run) == status
    out = capsys.readouterr().out
    assert out.count("FAIL") == status and ("ring bw_inv_2 x5" in out)
    assert run.log.outcomes["?"].verdict == ("fail" if status else "pass")


@pytest.mark.parametrize("which", ["rise", "fall"])
@pytest.mark.parametrize("factor, status", [(PAST, 1), (INSIDE, 0)])
def test_path_stage_exit_status_follows_one_edge(make_run, monkeypatch, tmp_path, capsys, which, factor, status):
    from benchwire.path import stage as path_stage
    from conftest import make_scratch

    def compare(kit, root, liberty, work, chain, netlists):
        return [EdgeComparison(e, "x", 300e-12, 300e-12 * (1 + (factor * PATH_TOL if e == which else 0.0)),
                               1e-11, 1e-11) for e in ("rise", "fall")]

    monkeypatch.setattr(path_stage, "compare", compare)
    run = make_run(make_scratch(tmp_path / "checkout"))
    assert path_stage.main(run) == status
    out = capsys.readouterr().out
    assert out.count("FAIL") == status and (f"input {which} (output x)" in out)


@pytest.mark.parametrize("factor, status", [(PAST, 1), (INSIDE, 0)])
def test_devices_stage_exit_status_follows_one_table(make_run, monkeypatch, tmp_path, capsys, factor, status):
    """Every table the devices stage builds replaced by a synthetic check, the last with the weak-inversion
    worst at ``factor`` of its bar; no trajectory."""
    from benchwire.devices import stage as devices_stage
    from benchwire.devices import trajectory
    from conftest import make_scratch

    def pool(fn, tasks, workers=None, label=None):
        outs = []
        for k, (_, spec, role) in enumerate(tasks):
            bad = (accuracy.REGIONS[2], "worst") if k == len(tasks) - 1 else None
            o = outcome(spec, bad, factor, -1)
            outs.append(Outcome(spec, o.accuracy, 1e-4, I_ON, 1e-18, 0, 0, 0, 0, role))
        return outs

    monkeypatch.setattr(devices_stage, "run_pool", pool)
    monkeypatch.setattr(trajectory, "check_trajectories", lambda kit, root, jobs: [])
    monkeypatch.setattr(trajectory, "format_section", lambda swings, pending=None: [])
    run = make_run(make_scratch(tmp_path / "checkout"))
    assert devices_stage.main(run) == status
    out = capsys.readouterr().out
    assert out.count("FAIL") == status
    if status:
        assert re.search(r"^devices \S+: .* FAIL: \S+: weak inversion: worst relative error", out, re.M)
