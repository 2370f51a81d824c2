"""Stage ``devices``: sweep every FET size, fit its symmetric table, check it at held-out points."""
from __future__ import annotations

import sys
from dataclasses import dataclass

from ..kit import Kit
from ..pool import run_pool
from ..run import Run
from . import accuracy, table
from .build import bench_specs, cell_specs, table_for
from .sweep import DeviceSpec


@dataclass(frozen=True)
class Outcome:
    """One table's build and check."""

    spec: DeviceSpec
    accuracy: accuracy.Accuracy
    g_on: float
    i_on: float
    window_nodes: int
    log_nodes: int
    role: str


def _task(args: tuple[Kit, DeviceSpec, str]) -> Outcome:
    kit, spec, role = args
    tab = table_for(kit, spec)
    return Outcome(spec, accuracy.check_table(kit, tab), tab.g_on, tab.i_on, tab.strong_nodes, tab.weak_nodes, role)


def _pct(x: float) -> str:
    return "-" if x != x else f"{100 * x:.2f}"


def format_report(outcomes: list[Outcome], stamp_line: str) -> str:
    """reports/devices.md (pure)."""
    lines = ["# Device tables", "",
             "Source-drain symmetric current tables of the kit FETs, fitted to ngspice DC sweeps, "
             "checked against direct ngspice operating points at held-out bias points.", "",
             f"Run: {stamp_line}.", "",
             "## Form", "",
             "n-type coordinates (voltages relative to the bulk, times the polarity):", "",
             "    Id = [F(vg, vd) - F(vg, vs)] * M(vg, (vs + vd)/2, (vd - vs)**2) + J(vd)", "",
             "F integrates the kit's channel conductance at Vds = 0 over the channel potential "
             "(body-referenced, odd under swapping source and drain by construction); M is even in Vds "
             "(a function of Vds**2), so Id is odd in Vds and smooth through Vds = 0 whatever the fit. "
             f"Above threshold M is linear in Vds**2 for |Vds| <= {table.WINDOW} V (the window, fitted "
             "to the window's points alone: the third harmonic then grows as A**3); near and below "
             "threshold log M is a cubic spline in sqrt(Vds**2 + (10 mV)**2) - 10 mV (DIBL); the two "
             "are blended by the inversion at Vds = 0 "
             f"({100 * table.BLEND[0]:.0f} % to {100 * table.BLEND[1]:.0f} % of the on-conductance). "
             "Nodes every 50 mV in vg and vm, Vds every 25 mV (5 mV below 20 mV), "
             f"box {accuracy.BOX[0]:+.1f} .. {accuracy.BOX[1]:+.1f} V checked, "
             "-0.5 .. 2.3 V tabulated. Details: `src/benchwire/devices/table.py`.", "",
             "## Bars", "",
             f"Held-out points: {accuracy.N_UNIFORM} uniform in the box and {accuracy.N_SMALL} with "
             f"|Vds| < {accuracy.SMALL_VDS} V, seed {accuracy.SEED}. Above threshold: conductance at the "
             f"source at least {100 * accuracy.THRESHOLD_FRACTION:g} % of the on-value. Points below "
             f"{accuracy.LEAKAGE_FRACTION:g} of the on-current are leakage, counted, not gated.", "",
             "| region | rms bar | p95 bar |", "|---|---|---|"]
    lines += [f"| {r} | {100 * b[0]:g} % | {100 * b[1]:g} % |" for r, b in accuracy.BARS.items()]
    lines += ["", "## Tables", "",
              "| device | W um | L um | role | I_on uA | region | n | rms % | p95 % | worst % | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for o in outcomes:
        for k, s in enumerate(o.accuracy.stats):
            head = (f"| {o.spec.short} | {o.spec.w * 1e6:.2f} | {o.spec.l * 1e6:.2f} | {o.role} | "
                    f"{o.i_on * 1e6:.1f} |" if k == 0 else "| | | | | |")
            lines.append(f"{head} {s.region} | {s.n} | {_pct(s.rms)} | {_pct(s.p95)} | {_pct(s.worst)} | "
                         f"{'FAIL' if s.failures() else 'pass'} |")
    lines += ["", "Worst point of each table (vg, vs, vd in V, n-type coordinates; relative error):", ""]
    for o in outcomes:
        g, s, d, e = o.accuracy.worst_point
        lines.append(f"- {o.spec.name}: ({g:+.3f}, {s:+.3f}, {d:+.3f}) {100 * e:+.2f} %; "
                     f"{o.accuracy.leakage_points} leakage points")
    return "\n".join(lines) + "\n"


def main(run: Run) -> int:
    """Build and check every table; write reports/devices.md; non-zero when a bar is missed."""
    specs = [(s, "cell") for s in cell_specs(run.kit, run.root)]
    specs += [(s, "bench") for s in bench_specs() if s not in {c for c, _ in specs}]
    print(f"devices: {len(specs)} tables (sweep, fit, {accuracy.N_UNIFORM + accuracy.N_SMALL} held-out points each)",
          file=sys.stderr, flush=True)
    outcomes = run_pool(_task, [(run.kit, s, role) for s, role in specs], run.jobs, label="devices")
    print("devices: every cell's device sizes and the bench's (library-wide; --cell does not narrow it)")
    report = run.publish(run.root / "reports" / "devices.md", format_report(outcomes, run.stamp.line()))
    bad = 0
    for o in outcomes:
        above = o.accuracy.stats[0]
        fails = o.accuracy.failures()
        print(f"devices {o.spec.name}: above threshold |Vds| >= 0.1 V rms {_pct(above.rms)} %, "
              f"p95 {_pct(above.p95)} %; {'ok' if not fails else 'FAIL: ' + '; '.join(fails)}")
        bad += bool(fails)
    print(f"devices: wrote {run.show(report)}")
    above = [o.accuracy.stats[0] for o in outcomes]
    rms, p95 = max(s.rms for s in above), max(s.p95 for s in above)
    run.outcome("fail" if bad else "pass",
                f"{len(outcomes)} tables; above threshold, |Vds| >= 0.1 V: worst rms {_pct(rms)} %, "
                f"worst p95 {_pct(p95)} %" + (f"; {bad} table(s) miss a bar" if bad else "; every region within its bars"),
                "above threshold rms <= 2 %, p95 <= 4 % (|Vds| >= 0.1 V); per-region bars in reports/devices.md")
    return 1 if bad else 0
