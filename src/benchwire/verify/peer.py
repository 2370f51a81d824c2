"""Sanity peer: own cell against the kit's shipped tables (comparison only, never copied)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterize.tasks import ArcPoint
from ..fsutil import cache_root, sha256_of, write_atomic
from ..kit import Kit
from ..spice.netlist import logical_lines
from .interp import table_lookup

#: Acceptance medians of |relative error| against the kit's tables.
PEER_MEDIAN_RC = 0.10
PEER_MEDIAN_PLAIN = 0.25


def kit_cell_netlist(kit: Kit, cell: str) -> Path:
    """The kit's own (plain) netlist of ``cell``, copied at run time into the cache folder.

    Used to tell how far the kit's shipped tables are from the kit's own netlist
    simulated with the same models: a measured reason for peer differences.
    """
    src = kit.hd_spice
    keep, inside = [], False
    for line in logical_lines(src.read_text()):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
        if inside:
            keep.append(line)
            if tok[0].lower() == ".ends":
                break
    if not keep:
        raise KeyError(f"{src}: no subckt {cell}")
    text = "\n".join(keep) + "\n"
    path = cache_root() / "kitcells" / f"{cell}-{sha256_of(text)[:12]}.spice"
    if not path.exists():
        write_atomic(path, text)
    return path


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


def peer_errors(kit_tables: dict[str, np.ndarray], measured: list[ArcPoint]) -> list[PeerError]:
    """Relative errors of direct measurements of our cell against the kit's tables at the same points."""
    out = []
    for p in measured:
        e = p.task.out_edge.value
        for table, value in ((f"cell_{e}", p.delay), (f"{e}_transition", p.transition)):
            kit = table_lookup(kit_tables["index_1"], kit_tables["index_2"], kit_tables[table],
                               p.task.transition, p.task.load)
            out.append(PeerError(table, p.task.transition, p.task.load, value, kit))
    return out


def median_abs(errors: list[PeerError]) -> float:
    return float(np.median([abs(e.rel_error) for e in errors]))


def plot_histogram(groups: dict[str, list[PeerError]], path: Path, title: str) -> Path:
    """Histogram of relative errors (%) per netlist kind, written as PNG through a temporary name."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=80)
    bins = np.linspace(-60, 60, 25)
    for label, errs in groups.items():
        vals = np.clip([100 * e.rel_error for e in errs], -60, 60)
        ax.hist(vals, bins=bins, alpha=0.6, label=f"{label} (median |e| {100 * median_abs(errs):.1f} %)")
    ax.set_xlabel("(own - kit) / kit, % (clipped at +-60)")
    ax.set_ylabel("table values")
    ax.set_title(title)
    ax.legend(fontsize=8)
    fig.tight_layout()
    tmp = path.with_name(f".{path.stem}.tmp.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(tmp, metadata={"Software": None})
    plt.close(fig)
    tmp.replace(path)
    return path
