"""The disable-criterion study as part of the verify stage: runs, a JSON record, report lines and a plot.

:func:`run_disable_study` runs the decks (every delay an ngspice ``meas`` of
:mod:`benchwire.verify.disable`) and keeps what the report needs in a :class:`DisableStudy`;
:func:`study_lines`, :func:`plot_lines` and :func:`study_png` are pure formatting of that record.
"""
from __future__ import annotations

import io
import math
from pathlib import Path

from ..characterize.flow import DEFAULT_CORNER, conditions
from ..characterize.nldm import DEFAULT_TRANSITIONS
from ..characterize.tasks import DISABLE_FRACTION
from ..interrupts import held
from ..kit import Kit
from ..measure import Edge
from .disable import DisableTask, models_for
from .disable_record import (ADOPTED, EDGE_NAME, EDGES, KIT_TRANSITIONS, REJECTED, Curve, DisableStudy, Step,
                             as_tuples, index_of)
from .disable_study import (COND_RATIO, DENSE_FRACTIONS, STUDY_FRACTIONS, ImpliedRow, check_implied, conditioning,
                            conditioning_fractions, implied_rows, jumps, kit_disable_tables, run_sweeps,
                            study_transitions)
from .peer_runs import KIT_PEERS, kit_cell_netlist

__all__ = ["DisableStudy", "run_disable_study", "study_fractions", "study_lines", "kit_lines", "step_fractions",
           "nearest_step", "plot_lines", "study_png"]


def study_fractions(f0: float = DISABLE_FRACTION) -> tuple[float, ...]:
    """Every fraction one study deck measures, decreasing: the dense grid, the study's, the conditioning's."""
    out: list[float] = []
    for f in sorted((*DENSE_FRACTIONS, *STUDY_FRACTIONS, *conditioning_fractions(f0)), reverse=True):
        if not out or not math.isclose(f, out[-1], rel_tol=1e-9):
            out.append(float(f))
    return tuple(out)


# ---------------------------------------------------------------- runs


def run_disable_study(kit: Kit, netlist: Path, workers: int | None = None, cell: str = "bw_ebufn_1") -> DisableStudy:
    """Run the disable-criterion study of ``cell`` in ``netlist`` beside the kit's own netlist of its peer.

    One deck per netlist, current, edge and transition, each measuring every :func:`study_fractions`:
    ours with both currents at every :data:`DEFAULT_TRANSITIONS` (the study transitions are among them),
    the kit's with the adopted current at the study transitions and every ``index_1`` knot of its
    disable tables; then one deck per kit knot and edge running the implied fractions directly
    (88 decks on sky130A: 56 + 18 + 14).

    Raises
    ------
    ValueError
        When ``cell`` has no kit peer.
    SpiceError
        Naming the deck, from any run; LibertyError naming the kit's Liberty.
    """
    if cell not in KIT_PEERS:
        raise ValueError(f"disable study: {cell} has no kit peer (peers: {', '.join(sorted(KIT_PEERS))})")
    _, cond = conditions(kit)
    kit_cell = KIT_PEERS[cell]
    kit_net = kit_cell_netlist(kit, kit_cell)
    models = models_for(kit, [netlist, kit_net])
    lib = kit.hd_liberty(DEFAULT_CORNER)
    tables = kit_disable_tables(lib, kit_cell)
    nets = {"ours": (cell, Path(netlist)), "kit": (kit_cell, kit_net)}

    def task(who: str, current: str, edge: Edge, tr: float) -> DisableTask:
        name, net = nets[who]
        return DisableTask(cell=name, netlist=str(net), transition=tr, edge=edge, supply=cond.supply,
                           thresholds=cond.thresholds, models=models, fraction=DISABLE_FRACTION, current=current)

    grid, study_tr = tuple(DEFAULT_TRANSITIONS), study_transitions(DEFAULT_TRANSITIONS)
    kit_tr: list[float] = []
    for tr in (*(float(x) for x in tables["index_1"]), *study_tr):
        if not any(math.isclose(tr, x, rel_tol=1e-9) for x in kit_tr):
            kit_tr.append(tr)
    keys = [("ours", cur, e, tr) for cur in (ADOPTED, REJECTED) for e in EDGES for tr in grid]
    keys += [("kit", ADOPTED, e, tr) for e in EDGES for tr in kit_tr]
    fr = study_fractions(DISABLE_FRACTION)
    sweeps = dict(zip(keys, run_sweeps([task(*k) for k in keys], fr, workers, "disable study")))

    def sweep(who, cur, e, tr):
        return next(sw for (w, c, ee, t), sw in sweeps.items()
                    if (w, c, ee) == (who, cur, e) and math.isclose(t, tr, rel_tol=1e-9))

    dense_at = [index_of(fr, f) for f in DENSE_FRACTIONS]
    steps = [Step(cur, e, tr, hi, lo, s) for (who, cur, e, tr), sw in sweeps.items() if who == "ours"
             for hi, lo, s in jumps(DENSE_FRACTIONS, [sw.delays[k] for k in dense_at])]
    curves = [Curve(who, cur, e, tr, sweep(who, cur, e, tr).delays)
              for who, cur in (("ours", ADOPTED), ("ours", REJECTED), ("kit", ADOPTED))
              for e in EDGES for tr in study_tr]
    rows = implied_rows(tables, {(e, float(tr)): sweep("kit", ADOPTED, e, float(tr))
                                 for e in EDGES for tr in tables["index_1"]})
    checked = check_implied(rows, lambda e, tr: task("kit", ADOPTED, e, tr), workers)
    return DisableStudy(
        cell=cell, netlist=Path(netlist).name, kit_cell=kit_cell, liberty=lib.name, fraction=DISABLE_FRACTION,
        fractions=fr, dense=tuple(DENSE_FRACTIONS), transitions=tuple(study_tr), grid=grid, curves=tuple(curves),
        steps=tuple(steps), table=tuple(tuple(sweep("ours", ADOPTED, e, tr).at(DISABLE_FRACTION) for tr in grid)
                                        for e in EDGES),
        kit_other={k: as_tuples(tables[k].tolist()) for k in KIT_TRANSITIONS if k in tables},
        implied=tuple(checked), runs=len(keys) + sum(1 for r in rows if r.fractions))


# ---------------------------------------------------------------- formatting (pure)


def ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def span(values, fmt=ps) -> str:
    """``"lo to hi"`` of ``values`` formatted by ``fmt``, or one value when both read alike (pure)."""
    lo, hi = fmt(min(values)), fmt(max(values))
    return lo if lo == hi else f"{lo} to {hi}"


def _tr(x: float) -> str:
    return f"{x * 1e12:.3g} ps" if x < 1e-9 else f"{x * 1e9:.3g} ns"


def step_fractions(study: DisableStudy, current: str, ratio: float = COND_RATIO) -> list[float]:
    """Dense fractions f with a step of ``current`` wholly within [f / ratio, f x ratio] (pure)."""
    return [f for f in study.dense if any(s.current == current and f / ratio * (1 - 1e-9) <= s.lo
                                          and s.hi <= f * ratio * (1 + 1e-9) for s in study.steps)]


def nearest_step(study: DisableStudy, current: str) -> tuple[float, Step] | None:
    """(factor in f, step) of the step of ``current`` nearest the chosen fraction; factor 1 = across it."""
    f0 = study.fraction
    cands = [(1.0 if s.lo <= f0 <= s.hi else max(f0 / s.hi, s.lo / f0), s) for s in study.steps if s.current == current]
    return min(cands, key=lambda c: c[0]) if cands else None


def _runs_of(fracs: list[float], dense) -> str:
    """Fractions of the dense grid as runs of neighbours (``"0.042-0.00078"``)."""
    idx = [index_of(dense, f) for f in fracs]
    out, start = [], 0
    for k in range(1, len(idx) + 1):
        if k == len(idx) or idx[k] != idx[k - 1] + 1:
            a, b = dense[idx[start]], dense[idx[k - 1]]
            out.append(f"{a:.2g}" if start == k - 1 else f"{a:.2g}-{b:.2g}")
            start = k
    return ", ".join(out)


def study_lines(study: DisableStudy, png: str | None = None) -> list[str]:
    """Compact Markdown of the study for reports/cells.md: delay vs f, conditioning and steps, the kit's
    tables and the f they imply (pure)."""
    f0, who = study.fraction, {"ours": study.cell, "kit": f"kit {study.kit_cell}"}
    out = [f"Disable-criterion study ({study.runs} ngspice decks; {study.cell} from `{study.netlist}`, the kit's "
           f"own {study.kit_cell} netlist beside it): the criterion follows the current in the direction the cell "
           f"drove it ({ADOPTED}), its last fall through f = {f0:g} of the on-value; delays in ps.", ""]
    out += ["| cell | edge | transition | " + " | ".join(f"f={f:g}" for f in STUDY_FRACTIONS) + " |",
            "|---|---|---|" + "---|" * len(STUDY_FRACTIONS)]
    for w in ("ours", "kit"):
        for e in EDGES:
            for tr in study.transitions:
                c = study.curve(w, ADOPTED, e, tr)
                out.append(f"| {who[w]} | {EDGE_NAME[e]} | {_tr(tr)} | "
                           + " | ".join(ps(study.delay(c, f)) for f in STUDY_FRACTIONS) + " |")
    out += ["", f"Conditioning at f = {f0:g} ({study.cell}; {REJECTED}, the current's magnitude, is the rejected "
                f"alternative):", "", "| current | edge | transition | delay | d delay / d ln f | f x 2 | f / 2 |",
            "|---|---|---|---|---|---|---|"]
    worst = {}
    for cur in (ADOPTED, REJECTED):
        for e in EDGES:
            for tr in study.transitions:
                c = study.curve("ours", cur, e, tr)
                k = conditioning(study.fractions, c.delays, f0)
                worst[cur] = max(worst.get(cur, 0.0), k.worst)
                out.append(f"| {cur} | {EDGE_NAME[e]} | {_tr(tr)} | {ps(k.delay)} | {ps(k.slope)} | "
                           f"{k.up * 1e12:+.1f} | {k.down * 1e12:+.1f} |")
    out.append("")
    out.append(f"- Largest change for f x 2 or f / 2 at these transitions: {ADOPTED} {ps(worst[ADOPTED])} ps, "
               f"{REJECTED} {ps(worst[REJECTED])} ps.")
    for cur in (ADOPTED, REJECTED):
        bad, near = step_fractions(study, cur), nearest_step(study, cur)
        where = ("no step" if near is None else
                 f"the step nearest f = {f0:g} ({near[1].step * 1e12:+.0f} ps between f = {near[1].hi:.2g} and "
                 f"{near[1].lo:.2g}, {EDGE_NAME[near[1].edge]} {_tr(near[1].transition)}) is "
                 + ("across it" if near[0] == 1.0 else f"a factor {near[0]:.2g} away"))
        out.append(f"- {cur}: fractions of the dense grid ({len(study.dense)}, {study.dense[0]:.2g} to "
                   f"{study.dense[-1]:.2g}) with a step of the delay within a factor {COND_RATIO:g} at any of "
                   f"{len(study.grid)} transitions, either edge: {_runs_of(bad, study.dense) or 'none'}; {where}.")
    out += ["", *kit_lines(study)]
    if png:
        out += ["", f"![disable delay against f]({png})"]
    return out


def kit_lines(study: DisableStudy) -> list[str]:
    """The kit's disable tables beside ours: what its transitions are, the f its delays imply (pure)."""
    kt = study.kit_other
    scalar = {k: k in kt and len(kt[k]) == 1 and len(kt[k][0]) == 1 for k in KIT_TRANSITIONS}
    if all(scalar[k] and kt[k][0][0] == 0.0 for k in KIT_TRANSITIONS):
        what = f"{' and '.join(KIT_TRANSITIONS)} are scalar 0: a constant, not a measured quantity"
    else:
        what = "; ".join(f"{k} absent" if k not in kt else
                         f"{k} {'scalar' if scalar[k] else f'{len(kt[k])} x {len(kt[k][0])}'} "
                         f"{span([x for r in kt[k] for x in r])} ps" for k in KIT_TRANSITIONS)
    out = [f"- The kit's three_state_disable {what} ({study.liberty}); ours are measured: the drive current's "
           f"last fall from 80 % to 20 % of its on-value (the held output itself does not move).", "",
           "| kit transition | " + " | ".join(f"{EDGE_NAME[e]} kit (ps) | {EDGE_NAME[e]} implied f" for e in EDGES)
           + " |", "|---|" + "---|---|" * len(EDGES)]
    rows = {(r.edge, r.transition): r for r in study.implied}
    for tr in sorted({r.transition for r in study.implied}):
        cells = []
        for e in EDGES:
            r = rows[(e, tr)]
            cells += [span(r.kit), span(r.fractions, lambda x: f"{x:.2g}") if r.fractions else "none"]
            if len(r.fractions) < len(r.kit):
                cells[-1] += f" ({len(r.kit) - len(r.fractions)} none)"
        out.append(f"| {_tr(tr)} | " + " | ".join(cells) + " |")
    out.append("")
    for e in EDGES:
        rs = [r for r in study.implied if r.edge is e]
        found, n = [x for r in rs for x in r.fractions], sum(len(r.kit) for r in rs)
        errs = [abs(d - v) for r in rs for d, v in zip(r.check, _found_kit(r))]
        ours = study.table[EDGES.index(e)]
        none = (f" ({n - len(found)} without one in {study.fractions[0]:.2g} to {study.fractions[-1]:.2g})"
                if len(found) < n else "")
        out.append(f"- {EDGE_NAME[e]}: the kit's {n} values (its netlist under our criterion) imply f = "
                   + (span(found, lambda x: f"{x:.2g}") if found else "none") + none
                   + (f"; each implied f run directly gives the kit value within {max(errs) * 1e12:.2f} ps" if errs
                      else "") + f". The kit's table spans {span([v for r in rs for v in r.kit])} ps, ours "
                   f"(f = {study.fraction:g}) {span(ours)} ps over {len(ours)} transitions.")
    return out


def _found_kit(r: ImpliedRow) -> list[float]:
    """The kit values of ``r`` that have an implied fraction, in the order of ``r.fractions``."""
    return [v for v, t in zip(r.kit, r.implied) if not t.startswith("none")]


def plot_lines(study: DisableStudy) -> list[tuple[str, Edge, float, bool, tuple, tuple]]:
    """(label, edge, transition, dashed, fractions, delays in s) of each line of the plot (pure): ours with
    the adopted current solid, the kit dashed, over the measured fractions within the study's range."""
    lo, hi = min(STUDY_FRACTIONS) * (1 - 1e-9), max(STUDY_FRACTIONS) * (1 + 1e-9)
    keep = [k for k, f in enumerate(study.fractions) if lo <= f <= hi]
    out = []
    for e in EDGES:
        for w in ("ours", "kit"):
            for tr in study.transitions:
                d = study.curve(w, ADOPTED, e, tr).delays
                out.append((f"{'kit' if w == 'kit' else study.cell} {_tr(tr)}", e, tr, w == "kit",
                            tuple(study.fractions[k] for k in keep), tuple(d[k] for k in keep)))
    return out


def study_png(study: DisableStudy) -> bytes:
    """The plot: delay against f (log axis), one panel per edge, a colour per transition, the chosen f marked."""
    with held():  # Ctrl-C inside a C extension's import would come out as an ImportError
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure

    fig = Figure(figsize=(7.5, 3.2), dpi=90, layout="constrained")
    FigureCanvasAgg(fig)
    axes = fig.subplots(1, len(EDGES))
    colour = {tr: f"C{k}" for k, tr in enumerate(study.transitions)}
    for ax, e in zip(axes, EDGES):
        for label, edge, tr, dashed, f, d in plot_lines(study):
            if edge is e:
                ax.plot(f, [x * 1e12 for x in d], "--" if dashed else "-", color=colour[tr], linewidth=1.0, label=label)
        ax.axvline(study.fraction, color="0.3", linewidth=0.8)
        ax.set_xscale("log")
        ax.invert_xaxis()
        ax.grid(True, color="0.85", linewidth=0.6)
        ax.tick_params(labelsize=7)
        ax.set_title(f"{EDGE_NAME[e]}, current in the drive direction", fontsize=8)
        ax.set_xlabel("f (threshold / on-current)", fontsize=7)
    axes[0].set_ylabel("disable delay, ps", fontsize=7)
    axes[0].legend(fontsize=6, loc="best")
    buf = io.BytesIO()
    fig.savefig(buf, format="png", metadata={"Software": None})
    return buf.getvalue()
