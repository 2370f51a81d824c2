"""Stage ``characterize``: tables of every cell, saved under runs/<kit>/<corner>/ (not committed)."""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..run import Run
from .flow import DEFAULT_CORNER, characterize_cells


def result_path(root: Path, kit: str, corner: str, cell: str) -> Path:
    """Where a cell's characterisation result is kept."""
    return Path(root) / "runs" / kit / corner / f"{cell}.json"


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    results = characterize_cells(run.kit, [get_cell(n) for n in run.cells], run.root, corner=corner,
                                 workers=run.jobs)
    for name, res in zip(run.cells, results):
        res.provenance.update({f"run_{k}": v for k, v in run.stamp.to_dict().items()})
        path = run.wrote(res.save(result_path(run.root, run.kit.name, corner, name)))
        points = sum(a.tables["cell_rise"].size for a in res.arcs)
        print(f"characterize: {name}: {points} points/table, wrote {run.show(path)}")
    arcs = sum(len(r.arcs) for r in results)
    shape = sorted({"x".join(str(n) for n in a.tables["cell_rise"].shape) for r in results for a in r.arcs})
    run.outcome("pass", f"{len(results)} cell(s), {arcs} arc(s), tables {', '.join(shape)} "
                        "(transition x load), input capacitance per pin and edge",
                "every point a converged ngspice run with its crossings (a failed run is an error naming the deck)")
    return 0
