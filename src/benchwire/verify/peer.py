"""Sanity peer: own cell against the kit's shipped tables at their own knots (comparison only, never
copied): errors, medians, the gate's verdict and the histogram, as pure functions."""
from __future__ import annotations

import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterize.tasks import ArcPoint
from ..fsutil import PNG_VALUES_KEY, sha256_of, write_atomic
from ..interrupts import held

#: Acceptance medians of |relative error| against the kit's tables at their knots (the specification's).
PEER_MEDIAN_RC = 0.10
PEER_MEDIAN_PLAIN = 0.25


@dataclass(frozen=True)
class PeerError:
    table: str
    transition: float
    load: float
    ours: float
    kit: float

    @property
    def rel_error(self) -> float:
        """(ours - kit) / kit."""
        return (self.ours - self.kit) / self.kit


def knot_errors(kit_tables: dict[str, np.ndarray], measured: list[ArcPoint]) -> list[PeerError]:
    """Relative errors of direct runs at the kit's own knots against the kit value at that knot (pure).

    Parameters
    ----------
    kit_tables : dict
        The kit arc's tables (:func:`benchwire.liberty.reader.read_arc_tables`, SI).
    measured : list of ArcPoint
        Runs whose (transition, load) are knots of ``kit_tables``, as the kit's axes hold them.

    Returns
    -------
    list of PeerError
        Per run, its output edge's delay (``cell_<edge>``) and transition (``<edge>_transition``).

    Raises
    ------
    ValueError
        When a run is not at a knot (nothing is interpolated).
    """
    i1, i2 = list(np.asarray(kit_tables["index_1"], float)), list(np.asarray(kit_tables["index_2"], float))
    out = []
    for p in measured:
        if p.task.transition not in i1 or p.task.load not in i2:
            raise ValueError(f"run {p.task.name} is not at a knot of the kit's tables")
        i, j = i1.index(p.task.transition), i2.index(p.task.load)
        e = p.task.out_edge.value
        for table, value in ((f"cell_{e}", p.delay), (f"{e}_transition", p.transition)):
            out.append(PeerError(table, p.task.transition, p.task.load, value, float(kit_tables[table][i, j])))
    return out


def median_abs(errors: list[PeerError]) -> float:
    """Median |relative error| (fraction); a non-finite error counts as ``inf``, never as NaN."""
    if not errors:
        raise ValueError("no peer error to take a median of")
    rel = np.array([abs(e.rel_error) for e in errors], float)
    return float(np.median(np.where(np.isfinite(rel), rel, np.inf)))


#: Acceptance bar on the median |relative error| per netlist kind (fraction); kinds
#: without a bar (the kit's own netlist) are a measured reason, not a requirement.
PEER_BARS = {"extracted": PEER_MEDIAN_RC, "plain": PEER_MEDIAN_PLAIN}

#: What each netlist kind compares, for legends; also the order and set of known kinds.
KIND_LABELS = {
    "extracted": "own cell, extracted netlist vs kit tables",
    "plain": "own cell, plain netlist vs kit tables",
    "kit netlist": "kit's own netlist vs kit tables",
    "kit layout": "kit's own layout, extracted by benchwire, vs kit tables",
    "extracted, information": "own cell, extracted netlist vs the kit cell of its function (information, no bar)",
}

#: One colour per netlist kind, the same in every panel.
KIND_COLOURS = {"extracted": "tab:blue", "plain": "tab:orange", "kit netlist": "tab:green", "kit layout": "tab:red",
                "extracted, information": "tab:purple"}

#: Output edge -> the Liberty tables of that edge.
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True)
class PeerVerdict:
    """The kit-peer gate of one netlist kind: ``pass`` or ``fail`` (never pending).

    Attributes
    ----------
    kind : str
        Netlist kind, a key of :data:`PEER_BARS`.
    verdict : str
        ``"pass"`` when ``median <= bar``, else ``"fail"`` (a NaN median fails).
    median, bar : float
        Pooled median |relative error| and its bar (fractions).
    """

    kind: str
    verdict: str
    median: float
    bar: float

    @property
    def passed(self) -> bool:
        return self.verdict == "pass"


def gate_verdict(kind: str, median: float) -> PeerVerdict:
    """The hard peer gate of one netlist kind (pure): its pooled median against its bar.

    Raises
    ------
    ValueError
        For a kind without a bar (the kit's own netlist and layout are information only).
    """
    if kind not in PEER_BARS:
        raise ValueError(f"peer netlist kind {kind!r} has no bar; bars: {sorted(PEER_BARS)}")
    bar = PEER_BARS[kind]
    return PeerVerdict(kind, "pass" if median <= bar else "fail", float(median), bar)


def gate_verdicts(medians: dict[str, float]) -> dict[str, PeerVerdict]:
    """Kind -> :class:`PeerVerdict` of every median whose kind has a bar (pure)."""
    return {kind: gate_verdict(kind, m) for kind, m in medians.items() if kind in PEER_BARS}


def peer_summary(errors: list[PeerError]) -> dict:
    """What the report holds of one netlist kind's errors (pure; fractions).

    Returns
    -------
    dict
        ``median`` pooled over every table of every arc (the gate's figure), ``n`` errors, and as
        diagnostics ``tables`` (each table's median |error|), ``edges`` (each output edge's) and
        ``mean_signed`` per table (positive: ours slower than the kit's).
    """
    by_table: dict[str, list[PeerError]] = {}
    for e in errors:
        by_table.setdefault(e.table, []).append(e)
    return {"median": median_abs(errors), "n": len(errors),
            "tables": {t: median_abs(v) for t, v in sorted(by_table.items())},
            "edges": {edge: median_abs(v) for edge, v in split_by_edge(errors).items() if v},
            "mean_signed": {t: float(np.mean([e.rel_error for e in v])) for t, v in sorted(by_table.items())}}


def split_by_edge(errors: list[PeerError]) -> dict[str, list[PeerError]]:
    """Split peer errors by output edge.

    Parameters
    ----------
    errors : list of PeerError
        Errors of any of the tables in ``EDGE_TABLES``.

    Returns
    -------
    dict of str to list of PeerError
        ``{"rise": [...], "fall": [...]}``; rise holds ``cell_rise`` and
        ``rise_transition``, fall holds ``cell_fall`` and ``fall_transition``.
        Input order is kept within each edge; both keys are always present.

    Raises
    ------
    ValueError
        If an error belongs to a table of neither edge.
    """
    edge_of = {table: edge for edge, tables in EDGE_TABLES.items() for table in tables}
    out: dict[str, list[PeerError]] = {edge: [] for edge in EDGE_TABLES}
    for e in errors:
        edge = edge_of.get(e.table)
        if edge is None:
            raise ValueError(f"peer error at transition {e.transition:.3e} s, load {e.load:.3e} F: "
                             f"table {e.table!r} is none of {sorted(edge_of)}")
        out[edge].append(e)
    return out


def bin_edges(values_pct, step_pct: float = 5.0, min_half_pct: float = 30.0,
              max_bins: int = 48) -> np.ndarray:
    """Symmetric histogram bin edges that hold every value (nothing is clipped).

    Parameters
    ----------
    values_pct : array_like of float
        Relative errors in percent; may be empty.
    step_pct : float
        The half-width is rounded up to a multiple of this (percent); bins are half
        this wide while that gives at most ``max_bins`` bins.
    min_half_pct : float
        Smallest half-width (percent), so small errors still show on a readable scale.
    max_bins : int
        Most bins; wider ranges get wider bins (whole multiples of ``step_pct``).

    Returns
    -------
    numpy.ndarray
        Increasing edges in percent from ``-h`` to ``+h`` with ``0`` an edge, where
        ``h >= max(min_half_pct, max |value|)``, so ``numpy.histogram`` counts every value.

    Raises
    ------
    ValueError
        If a value is not finite or a parameter is not positive.
    """
    v = np.asarray(values_pct, dtype=float).ravel()
    if not (step_pct > 0 and min_half_pct > 0 and max_bins >= 2):
        raise ValueError(f"bin_edges: step_pct={step_pct}, min_half_pct={min_half_pct}, "
                         f"max_bins={max_bins} must be positive (max_bins >= 2)")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"bin_edges: {int(np.sum(~np.isfinite(v)))} of {v.size} values are not finite")
    top = float(np.max(np.abs(v))) if v.size else 0.0
    half = max(min_half_pct, np.ceil(top / step_pct) * step_pct)
    width = step_pct / 2
    if 2 * half / width > max_bins:
        width = np.ceil(2 * half / max_bins / step_pct) * step_pct
        half = np.ceil(half / width) * width
    n = int(round(2 * half / width))
    return np.linspace(-half, half, n + 1)


@dataclass(frozen=True)
class HistSeries:
    """One netlist kind in one edge panel; percentages throughout.

    Attributes
    ----------
    kind : str
        Netlist kind, a key of ``KIND_LABELS``.
    label : str
        Legend text: what is compared, median |error| (%) and number of values.
    colour : str
        Matplotlib colour of the kind.
    values_pct : numpy.ndarray
        Relative errors (ours - kit) / kit in percent.
    counts : numpy.ndarray
        Values per bin of the shared edges; sums to ``len(values_pct)``.
    median_abs_pct : float
        Median |relative error| in percent.
    bar_pct : float or None
        Acceptance bar on the median |error| in percent, None for kinds without a bar.
    """

    kind: str
    label: str
    colour: str
    values_pct: np.ndarray
    counts: np.ndarray
    median_abs_pct: float
    bar_pct: float | None


def series_label(kind: str, errors: list[PeerError]) -> str:
    """Legend text of one series, e.g.
    ``"own cell, extracted netlist vs kit tables (median |e| 4.1 %, n=24)"``.

    Raises
    ------
    ValueError
        If ``kind`` is not a key of ``KIND_LABELS`` or ``errors`` is empty.
    """
    if kind not in KIND_LABELS:
        raise ValueError(f"peer histogram: unknown netlist kind {kind!r}; known: {list(KIND_LABELS)}")
    if not errors:
        raise ValueError(f"peer histogram: no errors for netlist kind {kind!r}")
    return f"{KIND_LABELS[kind]} (median |e| {100 * median_abs(errors):.1f} %, n={len(errors)})"


def histogram_data(groups: dict[str, list[PeerError]]) -> tuple[np.ndarray, dict[str, list[HistSeries]]]:
    """Everything the peer histogram draws, without drawing it.

    Parameters
    ----------
    groups : dict of str to list of PeerError
        Netlist kind (a key of ``KIND_LABELS``) -> its errors against the kit's tables.

    Returns
    -------
    edges : numpy.ndarray
        Bin edges in percent shared by both panels, covering every value (``bin_edges``).
    panels : dict of str to list of HistSeries
        ``{"rise": [...], "fall": [...]}``, one series per kind with errors on that edge,
        in the order of ``KIND_LABELS``.

    Raises
    ------
    ValueError
        On an unknown kind or table, a non-finite error, or no errors at all.
    """
    unknown = [k for k in groups if k not in KIND_LABELS]
    if unknown:
        raise ValueError(f"peer histogram: unknown netlist kinds {unknown}; known: {list(KIND_LABELS)}")
    split = {kind: split_by_edge(groups[kind]) for kind in KIND_LABELS if kind in groups}
    values = {kind: {edge: np.array([100 * e.rel_error for e in errs]) for edge, errs in by_edge.items()}
              for kind, by_edge in split.items()}
    every = [v for by_edge in values.values() for v in by_edge.values()]
    if not any(v.size for v in every):
        raise ValueError(f"peer histogram: no errors to plot in kinds {list(groups)}")
    edges = bin_edges(np.concatenate(every))
    panels: dict[str, list[HistSeries]] = {}
    for edge in EDGE_TABLES:
        panels[edge] = []
        for kind, by_edge in split.items():
            errs = by_edge[edge]
            if not errs:
                continue
            v = values[kind][edge]
            bar = PEER_BARS.get(kind)
            panels[edge].append(HistSeries(
                kind=kind, label=series_label(kind, errs), colour=KIND_COLOURS[kind], values_pct=v,
                counts=np.histogram(v, bins=edges)[0], median_abs_pct=100 * median_abs(errs),
                bar_pct=None if bar is None else 100 * bar))
    return edges, panels


def histogram_digest(title: str, edges: np.ndarray, panels: dict[str, list[HistSeries]]) -> str:
    """Digest of what the peer histogram shows, at the precision it shows it: the title, the bin
    edges (to 1e-6 %), each series' kind, legend text (median to 0.1 %), counts per bin and bar;
    not the values inside a bin, whose last digits do not reproduce from machine to machine."""
    return sha256_of(title, repr(np.round(edges, 6).tolist()), *(
        f"{edge}:{s.kind}:{s.label}:{s.counts.tolist()!r}:{s.bar_pct!r}"
        for edge, series in panels.items() for s in series))


def plot_histogram(groups: dict[str, list[PeerError]], path: Path, title: str,
                   footnote: str | None = None, write=write_atomic) -> Path:
    """Peer histogram: relative errors (%) against the kit's tables, rise and fall apart.

    Two panels (rise: ``cell_rise`` + ``rise_transition``; fall: ``cell_fall`` +
    ``fall_transition``), one series per netlist kind, dashed lines at +-bar for the
    kinds with an acceptance bar, bins covering every value (none clipped).

    Parameters
    ----------
    groups : dict of str to list of PeerError
        Netlist kind -> errors; see ``histogram_data``.
    path : pathlib.Path
        PNG to write; written through a temporary name in the same folder, then renamed.
    title : str
        Which own cell against which kit cell, e.g. ``"bw_inv_1 vs sky130_fd_sc_hd__inv_1"``.
    footnote : str, optional
        Provenance line (commit, date, ngspice version) printed small at the bottom.
    write : callable, optional
        ``write(path, png_bytes)``; by default through a temporary name and a rename. The PNG
        carries a digest of what it shows (:func:`histogram_digest`; not the footnote) as the
        text chunk ``benchwire-values``, so a publisher can tell a new run of the same values.

    Returns
    -------
    pathlib.Path
        ``path``.
    """
    with held():  # Ctrl-C inside a C extension's import would come out as an ImportError
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.ticker import MaxNLocator

    edges, panels = histogram_data(groups)
    path = Path(path)
    fig = Figure(figsize=(9.0, 6.0), dpi=80, layout="constrained")
    FigureCanvasAgg(fig)
    if footnote:
        fig.get_layout_engine().set(rect=(0, 0.035, 1, 0.965))
        fig.text(0.005, 0.005, footnote, fontsize=6, color="0.4", ha="left", va="bottom")
    axes = fig.subplots(len(EDGE_TABLES), 1, sharex=True)
    width = edges[1] - edges[0]
    # Side by side within each bin so that no series hides another; one slot per kind,
    # the same in both panels.
    kinds = [k for k in KIND_LABELS if any(s.kind == k for series in panels.values() for s in series)]
    for ax, (edge, series) in zip(axes, panels.items()):
        for s in series:
            slot = kinds.index(s.kind)
            ax.bar(edges[:-1] + width * slot / len(kinds), s.counts, width=width / len(kinds),
                   align="edge", color=s.colour, alpha=0.8, label=s.label)
        for s in series:
            if s.bar_pct is not None:
                for sign in (-1, 1):
                    ax.axvline(sign * s.bar_pct, color=s.colour, linestyle="--", linewidth=1.2,
                               label=f"\u00b1{s.bar_pct:.0f} %: bar, median |e| \u2264 {s.bar_pct:.0f} % "
                                     f"({s.kind})" if sign > 0 else None)
        if not series:
            ax.text(0.5, 0.5, f"no {edge} tables", transform=ax.transAxes, ha="center", va="center")
        tables = " + ".join(EDGE_TABLES[edge])
        ax.set_title(f"{edge}: {tables}", fontsize=9, loc="left")
        ax.set_ylabel("table values", fontsize=8)
        ax.set_xlim(edges[0], edges[-1])
        ax.tick_params(labelsize=8)
        ax.axvline(0, color="0.6", linewidth=0.6)
        ax.yaxis.set_major_locator(MaxNLocator(integer=True))
        if series:
            # Series first, then the bar lines (bars are drawn first in the legend otherwise).
            handles, labels = ax.get_legend_handles_labels()
            order = sorted(range(len(labels)), key=lambda i: labels[i].startswith("\u00b1"))
            ax.legend([handles[i] for i in order], [labels[i] for i in order], fontsize=7,
                      loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    axes[-1].set_xlabel("(own - kit) / kit, %", fontsize=8)
    fig.suptitle(title, fontsize=10)
    digest = histogram_digest(title, edges, panels)
    buf = io.BytesIO()
    fig.savefig(buf, format="png", metadata={"Software": None, PNG_VALUES_KEY: digest})
    write(path, buf.getvalue())
    return path
