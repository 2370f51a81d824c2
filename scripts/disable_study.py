"""The disable-criterion study of a tri-state buffer: prints Markdown tables, writes the plot.

Usage: ``python3 scripts/disable_study.py NETLIST [PNG]``. NETLIST holds ``bw_ebufn_1`` (schematic,
plain or extracted); the kit's own ``sky130_fd_sc_hd__ebufn_1`` netlist runs beside it. Every delay is
an ngspice ``meas`` (:mod:`benchwire.verify.disable`); runs are cached. ``BENCHWIRE_JOBS`` sets the
workers.
"""
from __future__ import annotations

import sys
from pathlib import Path

from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import DEFAULT_TRANSITIONS
from benchwire.fsutil import write_atomic
from benchwire.kit import load_kit
from benchwire.measure import Edge
from benchwire.verify.disable import CURRENTS, DisableTask, models_for
from benchwire.verify.disable_study import (DEFAULT_FRACTION, DENSE_FRACTIONS, STUDY_FRACTIONS, check_implied,
                                            conditioning, conditioning_fractions, implied_rows, jumps,
                                            kit_disable_tables, plot_study, run_sweeps, study_transitions)
from benchwire.verify.peer_runs import kit_cell_netlist

KIT_CELL = "sky130_fd_sc_hd__ebufn_1"
EDGE_NAME = {Edge.RISE: "0->Z", Edge.FALL: "1->Z"}
#: Candidate fractions whose conditioning is reported.
CANDIDATES = (0.2, DEFAULT_FRACTION, 0.05)


def ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def main(netlist: Path, png: Path | None) -> None:
    kit = load_kit()
    _, cond = conditions(kit)
    kit_net = kit_cell_netlist(kit, KIT_CELL)
    models = models_for(kit, [netlist, kit_net])
    cells = {"bw_ebufn_1": ("bw_ebufn_1", netlist), "kit ebufn_1": (KIT_CELL, kit_net)}

    def task(who, edge, tr, current):
        cell, net = cells[who]
        return DisableTask(cell=cell, netlist=str(net), transition=tr, edge=edge, supply=cond.supply,
                           thresholds=cond.thresholds, models=models, current=current)

    study_tr = study_transitions()
    wanted = sorted({*STUDY_FRACTIONS, *(f for c in CANDIDATES for f in conditioning_fractions(c))}, reverse=True)
    keys = [(who, cur, e, tr) for cur in CURRENTS for who in cells for e in (Edge.RISE, Edge.FALL) for tr in study_tr]
    study = dict(zip(keys, run_sweeps([task(w, e, tr, c) for w, c, e, tr in keys], wanted)))
    dkeys = [(who, cur, e, tr) for cur in CURRENTS for who in cells for e in (Edge.RISE, Edge.FALL)
             for tr in DEFAULT_TRANSITIONS]
    dense = dict(zip(dkeys, run_sweeps([task(w, e, tr, c) for w, c, e, tr in dkeys], DENSE_FRACTIONS,
                                       label="disable study: dense f")))

    print("## Delay (ps) against f\n")
    print("| current | cell | edge | transition | " + " | ".join(f"f={f:g}" for f in STUDY_FRACTIONS) + " |")
    print("|---|---|---|---|" + "---|" * len(STUDY_FRACTIONS))
    for (who, cur, e, tr), sw in study.items():
        print(f"| {cur} | {who} | {EDGE_NAME[e]} | {tr * 1e12:.4g} ps | "
              + " | ".join(ps(sw.at(f)) for f in STUDY_FRACTIONS) + " |")
    print("\n## Conditioning\n")
    print("| current | cell | edge | transition | f | delay (ps) | d(delay)/d(ln f) (ps) "
          "| f x2 (ps, %) | f /2 (ps, %) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for f0 in CANDIDATES:
        for (who, cur, e, tr), sw in study.items():
            c = conditioning(sw.fractions, sw.delays, f0)
            print(f"| {cur} | {who} | {EDGE_NAME[e]} | {tr * 1e12:.4g} ps | {f0:g} | {ps(c.delay)} | {ps(c.slope)} | "
                  f"{ps(c.up)} ({c.up_pct:+.0f} %) | {ps(c.down)} ({c.down_pct:+.0f} %) |")
    print("\n## Jumps of the delay on the dense f grid (every table transition)\n")
    print("| current | cell | edge | transition | jumps (f from -> to: step ps) |")
    print("|---|---|---|---|---|")
    for (who, cur, e, tr), sw in dense.items():
        js = jumps(sw.fractions, sw.delays)
        if js:
            print(f"| {cur} | {who} | {EDGE_NAME[e]} | {tr * 1e12:.4g} ps | "
                  + ", ".join(f"{a:.3g} -> {b:.3g}: {s * 1e12:+.0f}" for a, b, s in js) + " |")
    print("\n## Fractions with a jump within a factor 2 (any transition, either edge)\n")
    for cur in CURRENTS:
        for who in cells:
            bad = [f for f in DENSE_FRACTIONS if any(
                f / 2 * (1 - 1e-9) <= lo and hi <= f * 2 * (1 + 1e-9)
                for (w, c, _, _), sw in dense.items() if w == who and c == cur
                for hi, lo, _ in jumps(sw.fractions, sw.delays))]
            print(f"- {cur}, {who}: " + (", ".join(f"{f:.3g}" for f in bad) or "none"))
    print("\n## Table at f = 0.1 over the grid's transitions (ps)\n")
    print("| current | cell | edge | " + " | ".join(f"{t * 1e12:.3g}" for t in DEFAULT_TRANSITIONS) + " |")
    print("|---|---|---|" + "---|" * len(DEFAULT_TRANSITIONS))
    for cur in CURRENTS:
        for who in cells:
            for e in (Edge.RISE, Edge.FALL):
                print(f"| {cur} | {who} | {EDGE_NAME[e]} | "
                      + " | ".join(ps(dense[(who, cur, e, t)].at(0.1)) for t in DEFAULT_TRANSITIONS) + " |")

    lib = kit.hd_liberty()
    tables = kit_disable_tables(lib, KIT_CELL)
    print(f"\n## The kit's three_state_disable tables ({lib.name}) and the f they imply\n")
    for k in ("rise_transition", "fall_transition"):
        print(f"- {k}: shape {tables[k].shape}, values {', '.join(ps(v) for v in tables[k].ravel())} ps")
    for cur in CURRENTS:
        kkeys = [(e, float(tr)) for e in (Edge.RISE, Edge.FALL) for tr in tables["index_1"]]
        sws = run_sweeps([task("kit ebufn_1", e, tr, cur) for e, tr in kkeys], DENSE_FRACTIONS,
                         label="disable study: kit knots")
        rows = check_implied(implied_rows(tables, dict(zip(kkeys, sws))),
                             lambda e, tr: task("kit ebufn_1", e, tr, cur))
        print(f"\n### current: {cur}\n")
        print("| edge | transition | " + " | ".join(f"{c * 1e15:.3g} fF" for c in tables["index_2"])
              + " | worst |ours(f) - kit| (ps) |")
        print("|---|---|" + "---|" * len(tables["index_2"]) + "---|")
        for r in rows:
            kit_at = {f: v for f, v in zip(_implied_values(r), r.kit) if f is not None}
            err = max((abs(d - kit_at[f]) for f, d in zip(r.fractions, r.check)), default=float("nan"))
            cells_txt = [f"{t} ({ps(v)})" for t, v in zip(r.implied, r.kit)]
            print(f"| {EDGE_NAME[r.edge]} | {r.transition * 1e12:.4g} ps | " + " | ".join(cells_txt)
                  + f" | {err * 1e12:.2f} |")

    if png is not None:
        series = {}
        for cur in CURRENTS:
            for who in cells:
                if who.startswith("kit") and cur != "magnitude":
                    continue
                series[f"{who}, {cur}"] = {
                    f"{EDGE_NAME[e]} {tr * 1e12:.3g} ps": (dense[(who, cur, e, tr)].fractions,
                                                        dense[(who, cur, e, tr)].delays)
                    for e in (Edge.RISE, Edge.FALL) for tr in study_tr}
        write_atomic(png, plot_study(series, DEFAULT_FRACTION,
                                     "disable delay vs f: Z held at the opposite rail, TE_B ramp, "
                                     "last fall of the current through f x its on-value"))
        print(f"\nplot: {png}")


def _implied_values(r) -> list:
    """Per load, the implied fraction as a number, or None where there is none."""
    it = iter(r.fractions)
    return [None if t.startswith("none") else next(it) for t in r.implied]


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__.split("\n\n")[1])
    main(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve() if len(sys.argv) == 3 else None)
