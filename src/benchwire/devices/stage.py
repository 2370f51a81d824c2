"""Stage ``devices``: sweep every FET instance spec, fit its table, check it over the whole box."""
from __future__ import annotations

import sys
from dataclasses import dataclass

from ..kit import Kit
from ..pool import run_pool
from ..run import Run
from . import accuracy, table, trajectory
from .build import bench_specs, cell_specs, sweep_specs, table_for
from .sweep import DeviceSpec, device_temperature



@dataclass(frozen=True)
class Outcome:
    """One table's build and check."""

    spec: DeviceSpec
    accuracy: accuracy.Accuracy
    g_on: float
    i_on: float
    floor: float
    continued_g: int
    window_nodes: int
    log_nodes: int
    held_nodes: int
    role: str


def _task(args: tuple[Kit, DeviceSpec, str]) -> Outcome:
    kit, spec, role = args
    tab = table_for(kit, spec)
    acc = accuracy.check_table(kit, tab)
    return Outcome(spec, acc, tab.g_on, tab.i_on, tab.floor, tab.continued_g, tab.strong_nodes, tab.weak_nodes,
                   tab.held_nodes, role)


def _pct(x: float) -> str:
    return "-" if x != x else f"{100 * x:.2f}"


def _sci(x: float) -> str:
    return "-" if x != x else f"{x:.1e}"


def table_failures(outcomes: list[Outcome]) -> dict[str, list[str]]:
    """Table name -> the bars it misses, for every table that misses one (pure)."""
    return {o.spec.name: fails for o in outcomes if (fails := o.accuracy.failures())}


def _pair(spec: DeviceSpec) -> str:
    """The sa/sb (um) and nrd/nrs cells of a table's row; ``-`` for the subcircuit's defaults."""
    return " | ".join(spec.pair_texts())


def _bar_text(b: accuracy.Bar) -> str:
    if accuracy.KIND[b.scope] == "abs":
        return f"{b.metric} <= {b.limit:g}"
    return f"{b.metric} <= {100 * b.limit:g} %"


def _stat(x: float, kind: str) -> str:
    return _sci(x) if kind == "abs" else _pct(x)


def format_report(outcomes: list[Outcome], stamp_line: str, temp: float, swings: list | None = None) -> str:
    """reports/devices.md (pure)."""
    lines = ["# Device tables", "",
             "Source-drain symmetric current tables of the kit FETs, fitted to ngspice DC sweeps, "
             "checked against direct ngspice operating points at every held-out point of the whole box "
             "and of the states the cells put a transistor in. A cell table is built for each distinct "
             "instance of the extracted netlists: device, W, L and the parameters that change the current, "
             "sa/sb (length-of-diffusion stress; as the sorted pair, BSIM4's term is symmetric in them) and "
             "nrd/nrs (diffusion squares); the bench's tables take the subcircuit's defaults. A device "
             "with nrd != nrs is asymmetric: two tables of the form below, one per direction (nrd/nrs as "
             "drawn where vd >= vs, exchanged where vd < vs), checked together against the drawn device "
             "(`src/benchwire/devices/directed.py`).", "",
             f"Run: {stamp_line}; sweeps and checks at {temp:g} C (the kit header's).", "",
             "## Form", "",
             "n-type coordinates (voltages relative to the bulk, times the polarity):", "",
             "    Id = [f(vg, vs) - f(vg, vd)] * M(vg, (vs + vd)/2, (vd - vs)**2) + J(vg, vd)", "",
             "f is the forward current, the integral of the kit's channel conductance at Vds = 0 over the "
             "channel potential (body-referenced; the difference is odd under swapping source and drain by "
             "construction). The conductance spans ten decades, so it is interpolated as log g, and f as "
             "log f. The sweep resolves g only down to its measured floor (the terminal currents are "
             "resolved to some 1e-18 A: the table lists each floor) and, just below threshold, the kit's "
             "own reading at Vds -> 0 turns negative while its current at any swept Vds is positive; below "
             "the resolved readings log g goes on as a straight line in vg (the subthreshold slope). "
             "M is even in Vds (a function of Vds**2), so Id is odd in Vds and smooth through Vds = 0 "
             f"whatever the fit. Above threshold M is linear in Vds**2 for |Vds| <= {table.WINDOW} V (the "
             "window: the third harmonic then grows as A**3) where the harmonic bench reads it (mean channel "
             "potential up to 0.22 V); a raised channel (pass gate, stack) adds a cubic in Vds**2 inside the "
             "window, zero with its slope at the window's end, switched on smoothly as the mean channel "
             f"potential goes from {table.RAISED[0]:g} to {table.RAISED[1]:g} V: it follows the kit's kink "
             "at |Vds| = 0 more closely where the bench does not read M (a bench with its source raised 0.2 V "
             "or more above the bulk would read it, and its third harmonic there is not cubic); near and "
             "below threshold log M is a cubic spline in sqrt(Vds**2 + (10 mV)**2) - 10 mV (DIBL); the "
             "window and log forms are blended by the inversion at "
             f"Vds = 0 ({100 * table.BLEND[0]:.0f} % to {100 * table.BLEND[1]:.0f} % of the on-conductance). "
             f"M is fitted only where the sweep resolves the current (at least {table.RESOLVE:g} times the "
             f"floor and {100 * table.JUNCTION_SHARE:g} % of the terminal's leakage) and held, not "
             "extrapolated, beyond: constant past a node's last resolved Vds, copied from the nearest "
             "node above in vg where a node has none. J is each terminal's current to the bulk (junction and "
             "gate-induced leakage) at Vds = 0, a function of the gate and that terminal, swept every 12.5 mV. "
             "Nodes every 50 mV in vg and vm, Vds every 25 mV (5 mV below 20 mV), "
             f"box {accuracy.BOX[0]:+.1f} .. {accuracy.BOX[1]:+.1f} V checked, "
             "-0.5 .. 2.3 V tabulated. Details: `src/benchwire/devices/table.py`.", "",
             "## Points and bars", "",
             f"Held-out points of every table, {sum((accuracy.N_UNIFORM, accuracy.N_SMALL, accuracy.N_STACK, accuracy.N_PASS, accuracy.N_DRIVER))} "
             f"in all: {accuracy.N_UNIFORM} uniform in the box and {accuracy.N_SMALL} with |Vds| < "
             f"{accuracy.SMALL_VDS} V (seed {accuracy.SEED}); {accuracy.N_STACK} of a stack's upper device "
             "(vg 0..1.8, vs 0..1.2, vd >= vs), "
             f"{accuracy.N_PASS} of a pass gate (both diffusions between the rails; gate on, off or between), "
             f"{accuracy.N_DRIVER} of a released driver (gate off, one diffusion at either rail +- "
             f"{accuracy.OVERSHOOT} V, the other anywhere) (seed {accuracy.SEED + 1}). "
             "Every point counts, in exactly one region: above threshold (conductance at the source at least "
             f"{100 * accuracy.THRESHOLD_FRACTION:g} % of the on-value) by |Vds|; below it by the kit's current: "
             f"weak inversion (at least {accuracy.WEAK_EDGE:g} I_on; no point below threshold carries 1e-2 "
             f"I_on or more), off (below {accuracy.WEAK_EDGE:g} I_on; the sweep's floor lies some five "
             "decades lower, so absolute terms only). A relative error is |table - kit| / |kit| (in %), an "
             "absolute one |table - kit| / I_on.", "",
             "| scope | error | bar |", "|---|---|---|"]
    for sc in accuracy.SCOPES:
        kind = "relative" if accuracy.KIND[sc] == "rel" else "absolute (/ I_on)"
        lines.append(f"| {sc} | {kind} | {', '.join(_bar_text(b) for b in accuracy.BARS if b.scope == sc)} |")
    lines += ["", "## Tables", "",
              "rms, p95 and worst in the scope's kind of error: relative in %, absolute as a fraction of I_on.", "",
              "| device | W um | L um | sa/sb um | nrd/nrs | role | I_on uA | floor A | scope | n | rms | p95 | worst "
              "| verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for o in outcomes:
        for k, s in enumerate(o.accuracy.stats):
            head = (f"| {o.spec.short} | {o.spec.w * 1e6:.2f} | {o.spec.l * 1e6:.2f} | {_pair(o.spec)} | "
                    f"{o.role} | {o.i_on * 1e6:.1f} | {o.floor:.1e} |" if k == 0 else "| | | | | | | | |")
            k = s.kind
            lines.append(f"{head} {s.scope} | {s.n} | {_stat(s.rms, k)} | {_stat(s.p95, k)} | {_stat(s.worst, k)} | "
                         f"{'FAIL' if s.failures() else 'pass'} |")
    lines += ["", "## By cell state", "",
              "Worst |error| / I_on of each point set, and in brackets the worst relative error over its "
              f"points whose kit current is at least {accuracy.WEAK_EDGE:g} I_on.", "",
              "| table | " + " | ".join(accuracy.SETS) + " |", "|---" * (len(accuracy.SETS) + 1) + "|"]
    for o in outcomes:
        lines.append(f"| {o.spec.name} | " + " | ".join(f"{_sci(a)} ({_pct(r)} %)" for _, _, a, r in o.accuracy.by_set)
                     + " |")
    lines += ["", "Worst point of each table (vg, vs, vd in V, n-type coordinates; error / I_on) and the fit:", ""]
    for o in outcomes:
        g, s, d, e = o.accuracy.worst_point
        lines.append(f"- {o.spec.name}: ({g:+.3f}, {s:+.3f}, {d:+.3f}) {e:+.2e}; conductance nodes continued "
                     f"below the resolved readings {o.continued_g}; M nodes fitted {o.log_nodes} (window "
                     f"{o.window_nodes}), held {o.held_nodes}")
    if swings is not None:
        lines += [""] + trajectory.format_section(swings)
    return "\n".join(lines) + "\n"


def main(run: Run) -> int:
    """Build and check every table; write reports/devices.md; non-zero when a bar is missed."""
    specs = [(s, "cell") for s in cell_specs(run.kit, run.root)]
    specs += [(s, "bench") for s in bench_specs() if s not in {c for c, _ in specs}]
    n_pts = len(accuracy.box_points())
    sweeps = len(sweep_specs([s for s, _ in specs]))
    print(f"devices: {len(specs)} tables, {sweeps} sweeps (a table per direction where nrd != nrs; fit, "
          f"{n_pts} held-out points each)", file=sys.stderr, flush=True)
    outcomes = run_pool(_task, [(run.kit, s, role) for s, role in specs], run.jobs, label="devices")
    print("devices: every cell's device instances (size, nrd nrs sa sb) and the bench's (library-wide; --cell does not narrow it)")
    swings = trajectory.check_trajectories(run.kit, run.root, run.jobs)
    temp = device_temperature(run.kit)
    report = run.publish(run.root / "reports" / "devices.md", format_report(outcomes, run.stamp.line(), temp, swings))
    missed = table_failures(outcomes)
    for o in outcomes:
        fails = missed.get(o.spec.name, [])
        a = o.accuracy.scope(accuracy.ALL_SCOPE)
        print(f"devices {o.spec.name}: worst |error| {a.worst:.2e} I_on over {a.n} points; "
              f"{'ok' if not fails else 'FAIL: ' + '; '.join(fails)}")
    bad = len(missed)
    swing_fails = trajectory.failures(swings)
    for f in swing_fails:
        print(f"devices trajectory: FAIL: {f}")
    print(f"devices: trajectories of {', '.join(trajectory.TRAJECTORY_CELLS)} and a transmission gate: "
          f"{len(swing_fails)} edge(s) over the {100 * trajectory.BAR:g} % implied-delay bar")
    print(f"devices: wrote {run.show(report)}")
    worst, weak = accuracy.worst_over_tables([o.accuracy for o in outcomes])
    ok = not bad and not swing_fails
    run.outcome("pass" if ok else "fail",
                f"{len(outcomes)} tables x {n_pts} points: worst |error| {100 * worst:.2f} % of I_on, weak-inversion "
                f"rms up to {100 * weak:.2f} %" + (f"; {bad} table(s) miss a bar" if bad else "; every region within its bars")
                + (f"; {len(swing_fails)} trajectory edge(s) over {100 * trajectory.BAR:g} % implied delay error"
                   if swing_fails else f"; trajectories within {100 * trajectory.BAR:g} % implied delay error"),
                "every point within 5 % of I_on; off points within 1e-3 I_on; per-region bars in reports/devices.md; "
                f"implied delay error of every trajectory edge within {100 * trajectory.BAR:g} %")
    return 0 if ok else 1
