"""Stage ``liberty``: write liberty/benchwire_<kit>_<corner>.lib from the characterisation results."""
from __future__ import annotations

from pathlib import Path

from ..cells import CELLS
from ..characterize.flow import DEFAULT_CORNER
from ..characterize.result import CellResult
from ..characterize.stage import result_path
from ..kit import Kit
from ..run import Run, Stamp
from .header import LibertyError, read_header
from .merge import LibraryParts, library_parts
from .writer import format_liberty, write_liberty


def library_name(kit: str, corner: str) -> str:
    return f"benchwire_{kit}_{corner}"


def liberty_path(root: Path, kit: str, corner: str = DEFAULT_CORNER) -> Path:
    """Committed Liberty sample of a kit and corner."""
    return Path(root) / "liberty" / f"{library_name(kit, corner)}.lib"


def build_liberty(kit: Kit, results: list[CellResult], out: Path, corner: str = DEFAULT_CORNER,
                  stamp: Stamp | None = None) -> Path:
    """Write the Liberty of ``results`` to ``out`` with the kit's header conventions.

    ``stamp`` is the provenance of the run writing it, stated in the header.
    """
    h = read_header(kit.hd_liberty(corner))
    prov = dict(results[0].provenance)
    return write_liberty(out, library_name(kit.name, corner), h, results, prov, stamp)


def merged_text(kit: Kit, results: list[CellResult], path: Path, corner: str = DEFAULT_CORNER,
                stamp: Stamp | None = None) -> tuple[str, list[str]]:
    """The library of ``results`` plus the other cells of the library at ``path`` as they are.

    Returns
    -------
    text : str
        Liberty text, cells in library order.
    kept : list of str
        Cells taken over unchanged from ``path``.

    Raises
    ------
    LibertyError
        Naming ``path`` (and the line) when the existing library is not one whole library
        (read in full before anything is taken from it), and when the merged text would hold
        fewer cells than ``path`` did: a merge drops no cell.
    """
    h = read_header(kit.hd_liberty(corner))
    new = {r.cell.name for r in results}
    kept = library_parts(path) if path.exists() else LibraryParts()
    read = list(kept.cells)
    kept.cells = {n: t for n, t in kept.cells.items() if n not in new}
    text = format_liberty(library_name(kit.name, corner), h, results, dict(results[0].provenance), stamp, kept,
                          tuple(CELLS))
    lost = [c for c in read if c not in library_parts(path, text).cells]
    if lost:
        raise LibertyError(f"{path}: the merged library would drop cell(s) {', '.join(lost)} of the "
                           f"{len(read)} it holds; not written")
    return text, list(kept.cells)


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    results = [CellResult.load(result_path(run.root, run.kit.name, corner, c)) for c in run.cells]
    path = liberty_path(run.root, run.kit.name, corner)
    text, kept = merged_text(run.kit, results, path, corner, run.stamp)
    run.publish(path, text)
    state = run.log.written[run.show(path)]
    print(f"liberty: {run.show(path)} {state}: {len(results)} cell(s) from this run"
          + (f", {len(kept)} kept as they were ({', '.join(kept)})" if kept else ""))
    run.outcome("pass", f"{len(results) + len(kept)} cells ({len(results)} from this run, {len(kept)} kept)",
                "header conventions equal to the kit's sky130_fd_sc_hd tt_025C_1v80 header")
    return 0
