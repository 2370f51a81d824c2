"""Stage ``verify``: a candidate Liberty of the characterisation results against direct ngspice at
held-out points, and the kit peer; every verdict recorded for the liberty stage (a miss is a failure)."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import Cell, get_cell
from ..characterize.flow import DEFAULT_CORNER, conditions
from ..characterize.nldm import arc_tasks
from ..characterize.tasks import DISABLE_FRACTION, ArcPoint, ArcTask, run_task
from ..fsutil import write_atomic
from ..kit import Kit
from ..liberty.header import LibertyError
from ..liberty.reader import arc_selector, read_arc_tables, read_pin_attrs
from ..liberty.stage import build_liberty, liberty_path
from ..lvs.rccheck import require_rc_matches
from ..pool import run_pool
from ..run import Run
from .arcs import arc_checks, worst_points
from .compare import held_out_line, held_out_set, median_abs_rel
from .disable import DisableTask, run_disable_sweep
from .disable_report import run_disable_study, study_lines, study_png
from .entries import EntryCheck, check_pin_caps, worst_by_entry
from .peer import PEER_BARS, gate_verdicts, knot_errors, peer_summary, plot_histogram
from .peer_runs import (INFO_KIND, INFO_PEERS, KIT_PEERS, KNOT_SCHEME, OWN_GRID, kit_selector, knot_points,
                        knot_tasks, peer_netlists)
from .pincheck import CHECK_TRANSITION, SLEW_STEPS, charge_tasks, run_charge_check
from .record import build_record, judged_results, peer_verdicts, record_path, write_record




@dataclass
class VerifyResult:
    """Every entry check of one cell, its worst per entry type, and the peer medians."""

    cell: str
    checks: list[EntryCheck]
    worst: dict          # "<arc or pin>:<entry>" -> worst check as a dict
    held_out_pass: bool  # every entry check passed
    median_rel: float    # median |relative error| of the table values at held-out points (inf, never NaN)
    peer: dict           # kind -> median |rel error| at the kit's knots, pooled over tables and arcs
    peer_pass: dict      # kind -> bool (kinds with a bar)
    runs: int = 0        # ngspice runs made (or taken from the cache) for this cell
    peer_detail: dict = field(default_factory=dict)  # kind -> peer_summary; "points": how chosen

    def to_dict(self) -> dict:
        d = {k: v for k, v in self.__dict__.items() if k != "checks"}
        d["checks"] = [c.to_dict() for c in self.checks]
        return d

    def by_entry(self) -> dict[str, EntryCheck]:
        """Worst check per entry type over all arcs and pins."""
        return worst_by_entry(self.checks)


def stage_failures(results: list) -> list[str]:
    """The stage's failures over every cell (pure): every missed accuracy gate, none held as pending.

    A failure is, per entry type of a cell with a failed check, its worst check (or, when that one
    passes beside a failed check whose ratio is not a number, the first failed one), naming the cell,
    entry and where; and each kit-peer median over its bar, naming the cell and netlist kind.
    """
    failed = []
    for res in results:
        worst = res.by_entry()
        for entry in sorted({c.entry for c in res.checks if not c.passed}):
            c = worst[entry] if not worst[entry].passed else next(
                c for c in res.checks if c.entry == entry and not c.passed)
            failed.append(f"{res.cell} {entry} at {c.where}")
        for kind, verdict in peer_verdicts(res.peer).items():
            if verdict == "fail":
                failed.append(f"{res.cell} peer median {kind} {100 * res.peer[kind]:.1f} % over "
                              f"{100 * PEER_BARS[kind]:.0f} %")
    return failed


def limit_points(index_1, index_2, max_transition: float, max_capacitance: float) -> list[tuple[float, float]]:
    """Two points on the declared limit lines, off the grid's other axis: (max_transition, a load
    between two middle grid loads) and (a transition between two middle grid transitions, max_capacitance).

    Their decks differ from every characterisation deck, so they are an independent check that the
    tables hold up to the declared limits.
    """
    def between(index) -> float:
        k = len(index) // 2
        return float(np.sqrt(index[k - 1] * index[k])) if len(index) > 1 else float(index[0])

    return [(float(max_transition), between(index_2)), (between(index_1), float(max_capacitance))]


# A check is unique per (where, entry) except max_transition on a pin shared by arcs: keep the worst.
def worst_per_place(checks: list[EntryCheck]) -> dict[str, dict]:
    """The worst check of each place and entry, as reports/verify_<cell>.json holds it (pure).

    Parameters
    ----------
    checks : list of EntryCheck
        Every entry check of a cell (``ratio`` dimensionless, the error over its tolerance).

    Returns
    -------
    dict of str to dict
        ``"<where>:<entry>"`` -> the check (as a dict) of largest ratio there; a failed check
        replaces any before it.
    """
    worst: dict[str, dict] = {}
    for c in checks:
        key = f"{c.where}:{c.entry}"
        if key not in worst or (c.ratio or 0.0) > (worst[key]["ratio"] or 0.0) or not c.passed:
            worst[key] = c.to_dict()
    return worst


# The figure of the verify stage: the numeric check of largest ratio over every cell.
def worst_numeric(labelled, start: tuple[float, str] = (-1.0, "")) -> tuple[float, str]:
    """The largest ratio among numeric checks, and its label (pure).

    Parameters
    ----------
    labelled : iterable of (str, EntryCheck)
        Each check with the label the stage's figure names it by.
    start : tuple of (float, str)
        The worst so far (ratio, label); ``(-1.0, "")`` when none.

    Returns
    -------
    tuple of (float, str)
        (ratio, label) of the check of largest ratio (dimensionless) among ``start`` and the
        checks with a ratio; ``start`` when none has a larger one.
    """
    worst = start
    for label, c in labelled:
        if c.ratio is not None and c.ratio > worst[0]:
            worst = (c.ratio, label)
    return worst


def _run(job: tuple[str, object]):
    """Pool work function: ``("arc", ArcTask)``, ``("charge", ArcTask)`` or ``("disable", ArcTask)`` (the
    disable criterion by its independent deck and ngspice's own measurement, as an ArcPoint)."""
    kind, task = job
    if kind == "charge":
        return run_charge_check(task)
    if kind == "disable":
        return independent_disable_point(task)
    return run_task(task)


def independent_disable_point(task: ArcTask) -> ArcPoint:
    """The disable delay of ``task``'s case by :mod:`benchwire.verify.disable` (its own deck, measured by
    ngspice's ``meas``, never the characterisation's code), as an :class:`ArcPoint` of that task."""
    check = DisableTask(cell=task.cell, netlist=task.netlist, transition=task.transition, edge=task.out_edge,
                        supply=task.supply, thresholds=task.thresholds, models=task.models,
                        fraction=DISABLE_FRACTION, enable_pin=task.related_pin, pin=task.pin,
                        data_pin=task.side_inputs[0][0], current="drive", reltol=task.reltol)
    lo, hi = task.thresholds.slew_band(task.out_edge)
    sweep = run_disable_sweep(check, (DISABLE_FRACTION, hi, lo))
    return ArcPoint(task=task, delay=sweep.at(DISABLE_FRACTION),
                    transition=(sweep.at(lo) - sweep.at(hi)) / task.thresholds.slew_derate, input_charge=0.0)


def verify_cell(kit: Kit, cell: Cell, root: Path, lib: Path, corner: str = DEFAULT_CORNER,
                workers: int | None = None, plot: Path | None = None,
                footnote: str | None = None, write=write_atomic) -> VerifyResult:
    """Check every Liberty entry of ``cell`` in ``lib`` against direct ngspice on the extracted
    netlist, and (where a kit peer exists) both netlists against the kit's tables.

    Every table is checked at one seeded point strictly inside each of its grid cells (both input
    edges, so all four tables of an arc), so every knot is next to a check, at a 3 x 3 set in every
    grid cell of the two slowest transition rows and at random points over the grid, and for being
    non-decreasing in load at every knot. The kit peer runs at every knot of the kit's own tables
    (:mod:`benchwire.verify.peer_runs`), both input edges, the extracted and plain netlists (each
    with its bar) and the kit's own netlist and layout (information).
    The direct runs follow the cell's own function (its arcs), never the
    Liberty's declarations, so a wrong declaration shows as a value out of
    tolerance. Reading the Liberty refuses a non-finite or wrongly signed value, axes that differ
    between an arc's tables, and a cell, pin or timing group written twice
    (:mod:`benchwire.liberty.reader`). ``footnote``
    (the run's provenance) is printed under the histogram in ``plot``, written with
    ``write(path, png_bytes)``.
    """
    _, cond = conditions(kit, corner)
    rc = cell.netlist(root, "rc", kit.name)
    # the netlist simulated must be the schematic's circuit, with the capacitance per net and the device
    # parameters of a fresh extraction of the layout
    require_rc_matches(kit, cell, root, rc)
    plain = cell.netlist(root, "plain", kit.name)
    attrs = read_pin_attrs(lib, cell.name)
    peer = KIT_PEERS.get(cell.name)
    kit_lib = kit.hd_liberty(corner)
    peer_nets = peer_netlists(kit, peer, rc, plain, cell.name in INFO_PEERS) if peer else {}
    kit_tabs = {}
    jobs: list[tuple[str, object]] = []
    slots: dict[tuple, tuple[int, int]] = {}

    def add(key, kind, tasks):
        slots[key] = (len(jobs), len(jobs) + len(tasks))
        jobs.extend((kind, t) for t in tasks)

    tables, hows = {}, {}
    for arc in cell.arcs:
        a = arc.key
        tables[a] = read_arc_tables(lib, cell.name, arc.related_pin, arc.pin, **arc_selector(arc))
        i1, i2 = tables[a]["index_1"], tables[a].get("index_2")
        lim = (attrs[arc.related_pin].get("max_transition"), attrs[arc.pin].get("max_capacitance"))
        if None in lim:
            raise LibertyError(f"{lib}: cell {cell.name} lacks max_transition on {arc.related_pin} "
                               f"or max_capacitance on {arc.pin}")
        if i2 is None:
            # a disable table over the transition alone: points between its knots and the declared limit,
            # each by the criterion's independent implementation
            line, hows[a] = held_out_line(i1, cell.name, arc.label)
            hows[a] += "; each by the independent disable deck (ngspice meas)"
            add((a, "held"), "disable", [t for tr in line for t in arc_tasks(cell, arc, rc, [tr], [0.0], cond)])
            add((a, "limit"), "disable", arc_tasks(cell, arc, rc, [lim[0]], [0.0], cond))
            continue
        # One point in every grid cell, 3 x 3 in the slowest rows, random ones: seeded by cell and arc.
        cover, hows[a] = held_out_set(i1, i2, cell.name, arc.label)
        add((a, "held"), "arc", [t for tr, ld in cover for t in arc_tasks(cell, arc, rc, [tr], [ld], cond)])
        add((a, "limit"), "arc", [t for tr, ld in limit_points(i1, i2, *lim)
                                  for t in arc_tasks(cell, arc, rc, [tr], [ld], cond)])
        if peer:
            # The kit's own knots, each against the kit value there (refused outside our grid).
            kit_tabs[a] = read_arc_tables(kit_lib, peer, arc.related_pin, arc.pin, **kit_selector(arc))
            knots = knot_points(kit_tabs[a], OWN_GRID, kit_lib, peer, arc.label)
            for kind, tasks in knot_tasks(cell, peer, arc, peer_nets, knots, cond).items():
                add((a, kind), "arc", tasks)
    add(("pins",), "charge", charge_tasks(cell, rc, cond))
    results = run_pool(_run, jobs, workers, f"verify: {cell.name}")

    def got(key):
        i, j = slots[key]
        return results[i:j]

    checks: list[EntryCheck] = []
    comps_all = []
    peer_groups: dict[str, list] = {kind: [] for kind in peer_nets}
    vdd = cond.supply.vdd
    for arc in cell.arcs:
        a = arc.key
        where = arc.label
        tab = tables[a]
        held = got((a, "held"))
        n_cases = len(arc.all_cases)
        label = (f"{len(held) // n_cases} held-out points x {n_cases} cases "
                 f"(input edge, output edge, side-input state) ({hows[a]})")
        try:
            arc_c, comps = arc_checks(tab, attrs, arc.related_pin, arc.pin, held, got((a, "limit")), vdd, label,
                                      where)
        except ValueError as exc:
            raise LibertyError(f"{lib}: cell {cell.name} arc {where}: {exc}") from None
        checks += arc_c
        comps_all += comps
        for kind in peer_groups:
            if a in kit_tabs:
                peer_groups[kind] += knot_errors(kit_tabs[a], worst_points(got((a, kind))))
    measured_caps: dict[str, dict[str, float]] = {}
    for c in got(("pins",)):
        measured_caps.setdefault(c.pin, {})[f"{c.edge.value}_capacitance"] = c.capacitance
    for pin in cell.inputs:
        declared = {k: attrs[pin.name].get(k) for k in ("rise_capacitance", "fall_capacitance", "capacitance")}
        if None in declared.values():
            raise LibertyError(f"{lib}: cell {cell.name} pin {pin.name} lacks a capacitance attribute")
        checks += check_pin_caps(pin.name, declared, measured_caps[pin.name],
                                 method="charge to the input trip point of a ramp as slow as the drive "
                                        "resistor makes it (fixed point from "
                                        f"{CHECK_TRANSITION * 1e12:g} ps, {SLEW_STEPS} steps)")
    worst = worst_per_place(checks)
    summary = {k: peer_summary(v) for k, v in peer_groups.items() if v}
    peer_med = {k: s["median"] for k, s in summary.items()}
    n_knots = "/".join(str(n) for n in sorted({t["index_1"].size * t["index_2"].size for t in kit_tabs.values()}))
    if plot is not None and peer_med:
        plot_histogram({k: v for k, v in peer_groups.items() if v}, plot,
                       f"own {cell.name} vs kit {peer} tables at the kit's {n_knots} knots per arc", footnote, write)
    return VerifyResult(
        cell=cell.name,
        checks=checks,
        worst=worst,
        held_out_pass=all(c.passed for c in checks),
        median_rel=median_abs_rel(comps_all),
        peer=peer_med,
        peer_pass={k: v.passed for k, v in gate_verdicts(peer_med).items()},
        runs=sum(1 + SLEW_STEPS if kind == "charge" else 1 for kind, _ in jobs),
        peer_detail={"points": KNOT_SCHEME, "knots_per_arc": n_knots, "kinds": summary} if summary else {},
    )


def describe(c: EntryCheck) -> str:
    """One line for a check: worst ratio (or the senses) and where."""
    verdict = "ok" if c.passed else "FAIL"
    if c.ratio is None:
        return f"declared {c.liberty}, simulated {c.measured} at {c.where} ({verdict})"
    return f"worst {c.ratio:.2f} of tolerance at {c.where} ({verdict})"


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    """Verify every named cell on a candidate library, before the liberty stage writes the library.

    The candidate is the Liberty the writer makes from the cells' characterisation results
    (``runs/<kit>/<corner>/<cell>.json``), in this run's folder. Writes reports/verify_<cell>.json,
    the peer plots, and each cell's verdict record ``runs/<kit>/<corner>/<cell>.verdicts.json``
    (:mod:`benchwire.verify.record`), which the liberty stage reads.

    Every accuracy gate (each entry at points the tables never used, the limits, the pin
    capacitances, the kit-peer medians) is pass or fail, never pending. A missed gate makes the
    stage's verdict ``fail``, and so the run's exit status 1; the stage itself returns 0 once
    every cell is judged, so that ``benchwire all`` goes on and the liberty stage writes the
    library without the missed cells and arcs. Bad input is an error (exit status 2).
    """
    kit, root = run.kit, run.root
    loaded = judged_results(root, kit.name, corner, run.cells)
    lib = build_liberty(kit, [r for _, _, r in loaded], run.work("verify") / liberty_path(root, kit.name, corner).name,
                        corner, run.stamp)
    print(f"verify: candidate library {run.show(lib)} written from {len(loaded)} characterisation result(s)")
    worst: tuple[float, str] = (-1.0, "")
    peer_text, results = [], []
    for path, digest, _ in loaded:
        name = path.stem
        cell = get_cell(name)
        plot = root / "reports" / f"peer_{name}.png"
        res = verify_cell(kit, cell, root, lib, corner, workers=run.jobs, plot=plot,
                          footnote=f"run: {run.stamp.line()}", write=run.publish)
        results.append(res)
        record = {"provenance": run.stamp.to_dict(), **res.to_dict()}
        if any(a.timing_type.value == "three_state_disable" for a in cell.arcs):
            # the disable criterion's study on the extracted netlist, beside the kit's ebufn (the report's)
            study = run_disable_study(kit, cell.netlist(root, "rc", kit.name), run.jobs, name)
            png = run.publish(root / "reports" / "disable_criterion.png", study_png(study))
            record["disable_study_lines"] = study_lines(study, png.name)
            print(f"verify: {name} disable criterion study ({study.runs} ngspice runs), wrote {run.show(png)}")
        report = run.publish(root / "reports" / f"verify_{name}.json",
                             json.dumps(record, indent=1, sort_keys=True) + "\n")
        verdicts = write_record(record_path(root, kit.name, corner, name),
                                build_record(cell, res.checks, res.peer, run.show(path), digest, run.stamp.to_dict()))
        run.wrote(verdicts)
        by_entry = sorted(res.by_entry().items())
        worst = worst_numeric(((f"{name} {entry} at {c.where}", c) for entry, c in by_entry), worst)
        for entry, c in by_entry:
            print(f"verify: {name} {entry}: {describe(c)}")
        peer = peer_verdicts(res.peer)
        for kind, value in res.peer.items():
            if kind in peer:
                peer_text.append(f"{name} {kind} {100 * value:.1f} %"
                                 + ("" if peer[kind] == "pass" else f" > {100 * PEER_BARS[kind]:.0f} % (FAIL)"))
            elif kind == INFO_KIND:
                peer_text.append(f"{name} {kind} {100 * value:.1f} % (no bar)")
        print(f"verify: {name} every entry {'pass' if res.held_out_pass else 'FAIL'} ({res.runs} ngspice runs); "
              f"peer medians {', '.join(f'{k} {100 * v:.1f} %' for k, v in res.peer.items())}"
              + "".join(f"; {k} {'pass' if v == 'pass' else 'FAIL'}" for k, v in peer.items()))
        print(f"verify: wrote {run.show(report)}, {run.show(verdicts)}" + (f", {run.show(plot)}" if res.peer else ""))
    failed = stage_failures(results)
    for line in failed:
        print(f"verify: FAIL {line}")
    if failed:
        print("verify: the liberty stage leaves out of the library every cell and arc named here "
              "(their rows go to PENDING.md)")
    figure = f"worst {worst[0]:.2f} of tolerance ({worst[1]})" if worst[1] else "no numeric check"
    if peer_text:
        figure += "; peer medians " + ", ".join(peer_text)
    if failed:
        figure += "; FAIL " + "; ".join(failed[:3]) + (f" and {len(failed) - 3} more" if len(failed) > 3 else "")
    run.outcome("fail" if failed else "pass", figure,
                f"every entry within 1 tolerance (tables 5 % or 2 ps at held-out points: one in every grid "
                f"cell, 3 x 3 in each grid cell of the two slowest transition rows, random ones; non-decreasing "
                f"in load; pin capacitance 5 %); kit peer median at the kit's knots <= "
                f"{100 * PEER_BARS['extracted']:.0f} % extracted, "
                f"{100 * PEER_BARS['plain']:.0f} % plain")
    return 0
