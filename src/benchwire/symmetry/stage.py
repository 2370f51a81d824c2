"""Stage ``symmetry``: harmonic and Gummel benches on the kit FETs (ngspice) and on their tables."""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

import numpy as np

from ..errors import BenchwireError
from ..kit import Kit
from ..pool import run_pool
from ..run import Run
from ..devices.build import BENCH_DEVICES, BENCH_L, BENCH_W, SCAN_DEVICES, SCAN_L, cell_specs, table_for
from ..devices.sweep import DeviceSpec
from . import bench, measure, plots
from .crosscheck import GUMMEL_OP_TOL, LSQ_TOL, TRAN_TOL, fit_verdict, lsq_verdict, op_verdict, transient_verdict

#: The stated bias: |Vgs| (V); source, bulk and the drain's DC at 0 V; W = 1 um, L = 0.15 um.
VG = 1.8
#: Gate biases of the scan (|Vgs|, V), the stated one and its neighbours among them (every 0.1 V
#: from 1.5 V, so that a range of passing biases is measured at each of its steps).
SCAN_VG = (1.2, 1.5, 1.6, 1.7, 1.8, 1.9)
#: Independent checks (FFT against least squares, quasi-static against transient, the Gummel sweep
#: against separate operating points, polynomial fits): bars and verdicts in :mod:`.crosscheck`.
#: The paper's BSIM4 and surface-potential slopes (fundamental, 2nd, 3rd), for the report.
PAPER = {"BSIM4": (1.0, 2.0, 2.0), "SP (surface potential)": (1.0, 2.0, 3.0)}
#: Gummel figures (fractions of the window's largest |d2Id/dVx2|) below this are written as a bound:
#: a table's figure there is rounding in its evaluation, amplified by the second difference, and
#: does not reproduce. Measured: the sweep data of the pfet_01v8 L = 1 um table moved by 1e-12
#: relative (48 draws; the table's current moves by 1e-12 of I_on) move its converged figure at
#: |Vgs| = 1.9 V between 0.040 and 0.105 %, at 1.8 V up to 0.015 %. The gate reads the full values.
GUMMEL_NOISE = 2e-3
#: FFT against least-squares harmonics below this (relative) is written as a bound: its digits
#: are floating-point rounding (1e-14 to 1e-11 here, depending on the BLAS kernels of the machine).
LSQ_NOISE = 1e-9


def gummel_text(ratio: float, bound: str = "< ") -> str:
    """A Gummel figure (fraction) for the reports, in %: ``< 0.2`` below GUMMEL_NOISE, else to 0.1 %
    (the precision it reproduces across runs and machines). ``bound`` is what precedes the bound."""
    if ratio < GUMMEL_NOISE:
        return f"{bound}{100 * GUMMEL_NOISE:g}"
    return f"{100 * ratio:.1f}"


@dataclass
class SpecBench:
    """Every figure of one device size.

    Attributes
    ----------
    spec : DeviceSpec
    role : str
        ``bench`` (W = 1 um, L = 0.15 um), ``scan`` (other L) or ``cell`` (a cell's size).
    vgs : tuple of float
        Gate voltages (V, kit's sign).
    kit, table : dict
        vg -> bench.Result.
    checks : list of str
        The independent checks, each a line with its figure and verdict.
    failed_checks : list of str
    """

    spec: DeviceSpec
    role: str
    vgs: tuple[float, ...]
    kit: dict = field(default_factory=dict)
    table: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    failed_checks: list = field(default_factory=list)


def one_sided_by_fit(vx: np.ndarray, current: np.ndarray, degree: int = 3) -> tuple[float, float]:
    """Second computation of d2Id/dVx2 at 0+ and 0- (S/V): a polynomial least-squares fit on each side."""
    out = []
    for side in (vx >= 0, vx <= 0):
        p = np.polynomial.polynomial.polyfit(vx[side], current[side], degree)
        out.append(2.0 * p[2])
    return out[0], out[1]


def op_one_sided(points: np.ndarray) -> tuple[tuple[float, float], tuple[float, float]]:
    """d2Id/dVx2 at 0+ and 0- (S/V) at the steps h and h/2 from the operating-point currents (A) at
    Vx = k VX_STEP, k in bench.OP_STEPS: ((plus, minus) at h, (plus, minus) at h/2)."""
    vx = bench.VX_STEP * np.asarray(bench.OP_STEPS, float)
    coarse = measure.one_sided_second_derivatives(vx[::2], points[::2])
    fine = measure.one_sided_second_derivatives(vx, points)
    return coarse, fine


def _check(sb: SpecBench, ok: bool, text: str) -> None:
    line = f"{sb.spec.name}: {text} ({'ok' if ok else 'FAIL'})"
    sb.checks.append(line)
    if not ok:
        sb.failed_checks.append(line)


def bench_spec(args: tuple[Kit, DeviceSpec, str]) -> SpecBench:
    """Run both benches on the kit device and its table."""
    kit, spec, role = args
    p = spec.polarity
    vgs = tuple(p * v for v in (SCAN_VG if role != "cell" else (VG,)))
    sb = SpecBench(spec, role, vgs)
    tab = table_for(kit, spec)
    kh, kg = bench.kit_harmonic_currents(kit, spec, vgs), bench.kit_gummel_currents(kit, spec, vgs)
    th, tg = bench.model_harmonic_currents(tab, vgs), bench.model_gummel_currents(tab, vgs)
    for i, vg in enumerate(vgs):
        sb.kit[vg] = bench.analyse(kh[i], kg[i])
        sb.table[vg] = bench.analyse(th[i], tg[i])
    stated = vgs.index(p * VG)
    vg0 = vgs[stated]
    lsq = {f"{m} {vg:+g} V": r.lsq_error for m, d in (("kit", sb.kit), ("table", sb.table)) for vg, r in d.items()}
    v = lsq_verdict(lsq)
    worst_text = f"< {LSQ_NOISE:g}" if v.worst < LSQ_NOISE else f"{v.worst:.1e}"
    _check(sb, v.ok, f"FFT against least-squares harmonics, worst {worst_text} relative (bar {LSQ_TOL:g})")
    if role == "bench":
        # Quasi-static harmonics against an ngspice transient at one amplitude.
        tr = measure.harmonics_fft(bench.kit_transient_current(kit, spec, vg0))
        qs = sb.kit[vg0].magnitudes[bench.AMPLITUDES.index(bench.TRAN_AMP)]
        v = transient_verdict(tr, qs)
        _check(sb, v.ok, f"quasi-static against transient harmonics at {bench.TRAN_AMP} V, "
                         f"{bench.TRAN_FREQ / 1e6:g} MHz: worst {100 * v.worst:.3f} % (bar {100 * TRAN_TOL:g} %)")
        # The Gummel one-sided limits at both steps from separate operating points.
        pts = bench.kit_gummel_points(kit, spec, vg0)
        g = sb.kit[vg0].gummel
        op = op_one_sided(pts)
        sweep = ((g.coarse.d2_plus, g.coarse.d2_minus), (g.fine.d2_plus, g.fine.d2_minus))
        v = op_verdict(op, sweep, g.d2_max)
        _check(sb, v.ok,
               "kit d2Id/dVx2 at 0+/0- from operating points " +
               ", ".join(f"{o[0]:.3g}/{o[1]:.3g} S/V at {1e3 * h:g} mV" for o, h in zip(op, bench.GUMMEL_STEPS)) +
               " against the sweep " +
               ", ".join(f"{w[0]:.3g}/{w[1]:.3g}" for w in sweep) +
               f" S/V: {gummel_text(v.worst)} % of the maximum (bar {100 * GUMMEL_OP_TOL:g} %)")
        # Table: the one-sided limits by a polynomial fit on each side, against the converged ones.
        fp, fm = one_sided_by_fit(bench.vx_grid(), tg[stated])
        res = sb.table[vg0]
        ratio_fit = max(abs(fp), abs(fm)) / res.gummel.d2_max
        agree = fit_verdict(ratio_fit, res.gummel.ratio).ok
        _check(sb, agree, f"table Gummel ratio by one-sided polynomial fits {gummel_text(ratio_fit)} % against "
                          f"{gummel_text(res.gummel.ratio)} % converged from one-sided differences")
    return sb


def gate_failures(benches: list[SpecBench]) -> list[str]:
    """Acceptance failures of the tables at the stated bias."""
    bad = []
    for sb in benches:
        if sb.role == "scan":
            continue
        vg0 = sb.spec.polarity * VG
        r = sb.table[vg0]
        bad += measure.slope_failures(r.slopes, label=f"{sb.spec.name} table")
        bad += measure.gummel_steps_failures(r.gummel, label=f"{sb.spec.name} table")
    return bad


TSV_HEADER = ("device\tmodel\tvg_v\tl_um\tw_um\th1\th2\th3\tgummel_h_mv\tgummel_h_pct\tgummel_h2_pct"
              "\tgummel_conv_pct\tparams")
"""Columns of reports/symmetry.tsv: the Gummel figure at the step h (gummel_h_mv), at h/2, and
converged (Richardson, the value the gate reads with the h/2 reading), in % to 0.1 %, or ``<0.2``
below GUMMEL_NOISE; params: the layout parameters of a cell's device (:func:`instance_text`)."""


def instance_text(spec: DeviceSpec) -> str:
    """The layout parameters a spec carries (``nrd=0.2077 nrs=0.2077 sa=0.26 sb=0.68``, sa/sb in um),
    or ``default`` for the subcircuit's defaults (the bench's own sizes)."""
    return spec.param_text().strip() or "default"


def tsv_rows(benches: list[SpecBench]) -> list[str]:
    """reports/symmetry.tsv rows: the stated bias first (kit, table), then the scan."""
    def row(sb, model, vg, r):
        return (f"{sb.spec.short}\t{model}\t{vg:+.2f}\t{sb.spec.l * 1e6:.2f}\t{sb.spec.w * 1e6:.2f}\t"
                f"{r.slopes[0]:.3f}\t{r.slopes[1]:.3f}\t{r.slopes[2]:.3f}\t{1e3 * r.gummel.h:g}\t" +
                "\t".join(gummel_text(x, "<") for x in (r.gummel.coarse.ratio, r.gummel.fine.ratio, r.gummel.ratio))
                + f"\t{instance_text(sb.spec)}")
    first, rest = [], []
    for sb in benches:
        vg0 = sb.spec.polarity * VG
        for vg in sb.vgs:
            target = first if (sb.role != "scan" and vg == vg0) else rest
            for model, d in (("kit", sb.kit), ("table", sb.table)):
                if vg in d:
                    target.append(row(sb, model, vg, d[vg]))
    return [TSV_HEADER] + first + rest


def _reading_ratio(g: measure.GummelSteps) -> str:
    """The reading at h over the one at h/2, for the report: about 8 on a smooth current, 1 on a kink;
    ``noise`` where the reading at h is below GUMMEL_NOISE (its ratio to another noise means nothing)."""
    if g.coarse.ratio < GUMMEL_NOISE or g.fine.ratio <= 0:
        return "noise"
    return f"{g.coarse.ratio / g.fine.ratio:.1f}"


def _vg_ranges(values: list[float]) -> str:
    """|Vgs| values (V) of SCAN_VG as runs of neighbours in SCAN_VG: '1.5 to 1.9', '1.2, 1.5 to 1.7'."""
    idx = sorted(SCAN_VG.index(v) for v in values)
    runs, start = [], None
    for n, i in enumerate(idx):
        if start is None:
            start = i
        if n + 1 == len(idx) or idx[n + 1] != i + 1:
            runs.append(f"{SCAN_VG[start]:g}" if start == i else f"{SCAN_VG[start]:g} to {SCAN_VG[i]:g}")
            start = None
    return ", ".join(runs) if runs else "none"


def scan_summary(sb: SpecBench) -> tuple[list[float], list[str]]:
    """(|Vgs| values (V) where the table meets the acceptance, one 'Vg: what misses' per other |Vgs|) (pure)."""
    met, misses = [], []
    for v in SCAN_VG:
        vg = sb.spec.polarity * v
        if vg not in sb.table:
            continue
        r, k = sb.table[vg], sb.kit.get(vg)
        out = []
        for n, (got, want) in enumerate(zip(r.slopes, measure.EXPECTED_SLOPES)):
            if not abs(got - want) <= measure.SLOPE_TOLERANCE:
                out.append(f"H{n + 1} {got:.3f}" + (f" (kit {k.slopes[n]:.2f})" if k is not None else ""))
        if measure.gummel_steps_failures(r.gummel):
            out.append(f"Gummel {gummel_text(r.gummel.ratio)} % converged, {gummel_text(r.gummel.fine.ratio)} % "
                       "at h/2")
        if out:
            misses.append(f"{v:g} V: {', '.join(out)}")
        else:
            met.append(v)
    return met, misses


def format_report(benches: list[SpecBench], bad: list[str], stamp_line: str, pngs: list[str]) -> str:
    """reports/symmetry.md (pure)."""
    h, h2 = (1e3 * s for s in bench.GUMMEL_STEPS)
    L = ["# Symmetry bench", "",
         "The harmonic and Gummel tests of RF Distortion Analysis with Compact MOSFET Models (Bendix, Rakers "
         "and Wagh, CICC 2004; sections \"Transient Simulation\" and \"Gummel Symmetry Test\") on the kit's BSIM4 "
         "FETs in ngspice and on benchwire's device tables.", "", f"Run: {stamp_line}.", "",
         "## Bench", "",
         f"- Stated bias: |Vgs| = {VG} V, source and bulk at 0 V, W = {BENCH_W * 1e6:g} um, "
         f"L = {BENCH_L * 1e6:g} um; the same for kit and tables.",
         f"- Harmonic test: drain driven by A cos(theta) at zero DC, A = "
         f"{', '.join(f'{1e3 * a:.0f}' for a in bench.AMPLITUDES)} mV; {bench.N_SAMPLES} phases per period, "
         "one DC operating point per phase (quasi-static), FFT of the drain current; slopes are "
         "least-squares fits of ln|H_k| against ln A. Checked against an ngspice transient "
         f"({bench.TRAN_FREQ / 1e6:g} MHz, {bench.TRAN_PERIODS} periods, last one linearized at T/"
         f"{bench.N_SAMPLES}) at {bench.TRAN_AMP} V, and the FFT against a least-squares fit of the harmonics.",
         f"- Gummel test: Vd = V0 + Vx, Vs = V0 - Vx, V0 = {bench.V0:g} V, Vx from -{1e3 * bench.VX_MAX:g} to "
         f"+{1e3 * bench.VX_MAX:g} mV in {1e3 * bench.VX_STEP:g} mV steps; d2Id/dVx2 by central differences. "
         "At Vx = 0 a central difference is zero for any odd function (the kit's too), so the figure is "
         "the one-sided limit from 0, h, 2h, 3h, (2 f0 - 5 f1 + 4 f2 - f3)/h**2, on each side; the "
         "ratio is the larger of the two over the largest |d2Id/dVx2| in the window.",
         f"- The Gummel figure's step: it is read at h = {h:g} mV and h/2 = {h2:g} mV (every other point, and "
         "every point, of the same sweep). On a smooth odd current the one-sided formula reads -h**3 times "
         f"the fifth derivative at 0, so the reading falls {2 ** measure.GUMMEL_ORDER:g}-fold from h to h/2 "
         f"(reading ratio h/(h/2) about 8, shown where the reading at h is at least {100 * GUMMEL_NOISE:g} %); "
         "a jump of d2Id/dVx2 at 0 (a kink) reads the same at both steps (ratio 1). The converged value is each side's Richardson extrapolation, d(h/2) + (d(h/2) - d(h))/"
         f"{2 ** measure.GUMMEL_ORDER - 1:g}: 0 on a smooth odd current, the jump on a kinked one. "
         "Convergence check: the converged value and the h/2 reading are both held to the bar; when one "
         "passes and the other does not, the verdict depends on the step and the figure fails as not "
         "converged.",
         f"- Precision: Gummel figures are written to 0.1 %, and below {100 * GUMMEL_NOISE:g} % as the bound "
         f"\"< {100 * GUMMEL_NOISE:g}\": there a table's figure is rounding in its evaluation, amplified by the "
         "second difference (moving the pfet_01v8 L = 1 um table's sweep data by 1e-12 relative moves its "
         "converged figure at |Vgs| = 1.9 V between 0.04 and 0.105 %), and its digits do not reproduce from "
         "machine to machine. The gate reads the full values.",
         f"- Acceptance (the specification): table slopes 1, 2, 3 each within {measure.SLOPE_TOLERANCE}; Gummel ratio "
         f"at most {100 * measure.GUMMEL_LIMIT:g} %, converged and at h/2 = {h2:g} mV. The kit is reported, "
         "not gated.", "",
         "## Slopes at the stated bias", "",
         f"| device | model | W um | sa/sb um | nrd/nrs | H1 | H2 | H3 | Gummel % at h = {h:g} mV | "
         f"at h/2 = {h2:g} mV | reading ratio | Gummel % converged | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for sb in benches:
        if sb.role == "scan":
            continue
        vg0 = sb.spec.polarity * VG
        for model, d in (("kit (BSIM4)", sb.kit), ("table", sb.table)):
            if vg0 not in d:
                continue
            r = d[vg0]
            if model == "table":
                fails = measure.slope_failures(r.slopes) + measure.gummel_steps_failures(r.gummel)
                verdict = "FAIL" if fails else "pass"
            else:
                verdict = "reported"
            g = r.gummel
            L.append(f"| {sb.spec.short} | {model} | {sb.spec.w * 1e6:.2f} | {' | '.join(sb.spec.pair_texts())} | "
                     f"{r.slopes[0]:.3f} | "
                     f"{r.slopes[1]:.3f} | {r.slopes[2]:.3f} | {gummel_text(g.coarse.ratio)} | "
                     f"{gummel_text(g.fine.ratio)} | {_reading_ratio(g)} | {gummel_text(g.ratio)} | {verdict} |")
    for name, s in PAPER.items():
        L.append(f"| paper | {name} | | | | {s[0]:g} | {s[1]:g} | {s[2]:g} | | | | | reference |")
    scans = [sb for sb in benches if sb.role != "cell"]
    L += ["", "## Scan of gate bias and length (W = 1 um)", "",
          f"Each cell: H1/H2/H3 slopes; Gummel % at h = {h:g} mV / at h/2 = {h2:g} mV / converged.", "",
          "| device | L um | model | " + " | ".join(f"Vg {v:g} V" for v in SCAN_VG) + " |",
          "|---|---|---|" + "---|" * len(SCAN_VG)]
    for sb in scans:
        for model, d in (("kit", sb.kit), ("table", sb.table)):
            cells = []
            for v in SCAN_VG:
                r = d.get(sb.spec.polarity * v)
                cells.append("-" if r is None else
                             f"{r.slopes[0]:.2f}/{r.slopes[1]:.2f}/{r.slopes[2]:.2f}; " +
                             "/".join(gummel_text(x, "<") for x in (r.gummel.coarse.ratio, r.gummel.fine.ratio,
                                                                    r.gummel.ratio)))
            L.append(f"| {sb.spec.short} | {sb.spec.l * 1e6:.2f} | {model} | " + " | ".join(cells) + " |")
    L += ["", "## Where the tables meet the acceptance (scan)", "",
          f"Per device and length, the |Vgs| of the scan ({', '.join(f'{v:g}' for v in SCAN_VG)} V) at which the "
          f"table's slopes are each within {measure.SLOPE_TOLERANCE} and its Gummel figure is inside "
          f"{100 * measure.GUMMEL_LIMIT:g} %, and what misses elsewhere (slopes to 3 decimals, the kit's beside).",
          "", "| device | L um | met at \\|Vgs\\| (V) | missed |", "|---|---|---|---|"]
    for sb in scans:
        met, misses = scan_summary(sb)
        L.append(f"| {sb.spec.short} | {sb.spec.l * 1e6:.2f} | {_vg_ranges(met)} | "
                 f"{'; '.join(misses) if misses else '-'} |")
    L += ["", "Where the drain current's cubic coefficient passes through zero (the longer pfets at high gate "
          "bias), the third harmonic is a small remainder of higher orders and no power law: its fitted slope "
          "there means nothing, for the kit as for the table. At |Vgs| = 1.2 V the largest amplitudes reach "
          "saturation and the second and third harmonics bend, the kit's as well.",
          "", "## Independent checks", ""]
    L += [f"- {c}" for sb in benches for c in sb.checks]
    L += ["", "## Verdict", ""]
    L += [f"- acceptance: {'all tables pass at the stated bias' if not bad else '; '.join(bad)}"]
    L += ["", "## Figures", ""] + [f"![{p}]({p})" for p in pngs]
    return "\n".join(L) + "\n"


def _plots(benches: list[SpecBench], folder, write) -> list[str]:
    names = []
    for sb in benches:
        if sb.role != "bench" or sb.spec.short not in ("nfet_01v8", "pfet_01v8"):
            continue
        vg0 = sb.spec.polarity * VG
        series = [(m, d[vg0].magnitudes, d[vg0].slopes) for m, d in
                  (("kit", sb.kit), ("table", sb.table)) if vg0 in d]
        name = f"symmetry_harmonics_{sb.spec.short}.png"
        plots.plot_harmonics(folder / name, np.asarray(bench.AMPLITUDES), series,
                             f"{sb.spec.short} W {sb.spec.w * 1e6:g} um L {sb.spec.l * 1e6:g} um, Vg {vg0:+g} V", write)
        names.append(name)
        gs = [plots.GummelSeries(m, d[vg0].vx, d[vg0].d2, d[vg0].gummel.d2_plus, d[vg0].gummel.d2_minus)
              for m, d in (("kit", sb.kit), ("table", sb.table)) if vg0 in d]
        name = f"symmetry_gummel_{sb.spec.short}.png"
        plots.plot_gummel(folder / name, gs, f"{sb.spec.short}: d2Id/dVx2, Vg {vg0:+g} V, V0 {bench.V0:g} V", write)
        names.append(name)
    return names


def main(run: Run) -> int:
    """Both benches on every bench device (and the cells' sizes); reports; non-zero on a failed gate."""
    tasks = [(run.kit, DeviceSpec(d, BENCH_W, BENCH_L), "bench") for d in BENCH_DEVICES]
    tasks += [(run.kit, DeviceSpec(d, BENCH_W, l), "scan") for d in SCAN_DEVICES for l in SCAN_L if l != BENCH_L]
    bench_sizes = {t[1] for t in tasks}
    tasks += [(run.kit, s, "cell") for s in cell_specs(run.kit, run.root) if s not in bench_sizes]
    print(f"symmetry: {len(tasks)} device sizes", file=sys.stderr, flush=True)
    benches = run_pool(bench_spec, tasks, run.jobs, label="symmetry")
    bad = gate_failures(benches)
    folder = run.root / "reports"
    pngs = _plots(benches, folder, run.publish)
    tsv = run.publish(folder / "symmetry.tsv", "\n".join(tsv_rows(benches)) + "\n")
    md = run.publish(folder / "symmetry.md", format_report(benches, bad, run.stamp.line(), pngs))
    for sb in benches:
        if sb.role == "scan":
            continue
        vg0 = sb.spec.polarity * VG
        for model, d in (("kit", sb.kit), ("table", sb.table)):
            if vg0 in d:
                r = d[vg0]
                g = r.gummel
                print(f"symmetry {sb.spec.name} {model}: slopes {r.slopes[0]:.3f}/{r.slopes[1]:.3f}/{r.slopes[2]:.3f}, "
                      f"Gummel {100 * g.coarse.ratio:.4f} % at {1e3 * g.h:g} mV, {100 * g.fine.ratio:.4f} % at "
                      f"{5e2 * g.h:g} mV, converged {100 * g.ratio:.4f} %")
    checks = [c for sb in benches for c in sb.failed_checks]
    for line in bad + checks:
        print(f"symmetry: FAIL {line}")
    print(f"symmetry: wrote {run.show(tsv)}, {run.show(md)}")
    if not benches:
        raise BenchwireError("symmetry: no device to bench")
    stated = [sb.table[sb.spec.polarity * VG] for sb in benches if sb.role != "scan"]
    dev, gummel = bench.worst_figures(stated)
    failed = bad or checks
    run.outcome("fail" if failed else "pass",
                f"{len(stated)} tables at |Vgs| {VG} V: worst slope deviation {dev:.3f}, worst Gummel ratio "
                f"{gummel_text(gummel)} % (converged, or at {1e3 * bench.GUMMEL_STEPS[1]:g} mV if larger)"
                + (f"; {len(bad) + len(checks)} failure(s)" if (bad or checks) else ""),
                f"table slopes 1, 2, 3 each within {measure.SLOPE_TOLERANCE}; Gummel ratio <= "
                f"{100 * measure.GUMMEL_LIMIT:g} %, converged from h = {1e3 * bench.GUMMEL_STEPS[0]:g} and "
                f"{1e3 * bench.GUMMEL_STEPS[1]:g} mV and at {1e3 * bench.GUMMEL_STEPS[1]:g} mV; "
                "kit reported, not gated")
    return 1 if failed else 0
