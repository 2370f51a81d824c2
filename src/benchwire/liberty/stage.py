"""Stage ``liberty``: write liberty/benchwire_<kit>_<corner>.lib from the characterisation results,
leaving out every cell and arc whose accuracy gate the verify stage missed (its verdict records)."""
from __future__ import annotations

from pathlib import Path

from ..cells import CELLS
from ..characterize.flow import DEFAULT_CORNER
from ..characterize.result import CellResult
from ..kit import Kit
from ..run import Run, Stamp
from ..fsutil import read_text
from ..pending import pending_path, row_line, with_rows
from ..verify.record import judged_results, read_record, record_path
from .contents import check_cells
from .header import LibertyError, read_header
from .leaveout import apply_leave_out, left_out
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
                stamp: Stamp | None = None, left_out: tuple[str, ...] = (),
                provenance: dict | None = None) -> tuple[str, list[str]]:
    """The library of ``results`` plus the other cells of the library at ``path`` as they are.

    ``left_out`` names cells this run leaves out of the library whole: their old groups are not
    kept. ``provenance`` (the results' model set, netlists, simulator) is stated in the header;
    by default that of ``results[0]``.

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
        (read in full before anything is taken from it), when a cell it keeps holds a value the
        reader refuses (:func:`benchwire.liberty.contents.check_cells`), and when the merged text
        would hold fewer cells than ``path`` did, other than those left out: a merge drops no
        other cell.
    """
    h = read_header(kit.hd_liberty(corner))
    new = {r.cell.name for r in results} | set(left_out)
    kept = library_parts(path) if path.exists() else LibraryParts()
    read = list(kept.cells)
    kept.cells = {n: t for n, t in kept.cells.items() if n not in new}
    if kept.cells:
        check_cells(path, kept.cells)
    prov = dict(provenance if provenance is not None else results[0].provenance)
    text = format_liberty(library_name(kit.name, corner), h, results, prov, stamp, kept, tuple(CELLS))
    lost = [c for c in read if c not in library_parts(path, text).cells and c not in left_out]
    if lost:
        raise LibertyError(f"{path}: the merged library would drop cell(s) {', '.join(lost)} of the "
                           f"{len(read)} it holds; not written")
    return text, list(kept.cells)


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    """Write the library of the named cells (merged with the library's other cells) from their
    characterisation results, leaving out what the verify stage missed; rewrite their left-out rows
    of PENDING.md.

    Each cell's verdict record (``runs/<kit>/<corner>/<cell>.verdicts.json``) must judge the result
    file as it is now: a record that is missing, malformed or of another result is refused in one
    line naming it (exit status 2), before anything is written. Every cell and arc the record names
    as missed is left out (:mod:`benchwire.liberty.leaveout`) and gets its row in PENDING.md, with
    its measured error. The stage passes when it wrote the library; the misses are the verify
    stage's failures, which make the run's exit status 1.
    """
    kit, root = run.kit, run.root
    judged = judged_results(root, kit.name, corner, run.cells)
    records = [read_record(record_path(root, kit.name, corner, res.cell.name), res.cell.name, run.show(path), digest)
               for path, digest, res in judged]
    written, dropped, outs = [], [], []
    for (_, _, res), rec in zip(judged, records):
        out = left_out(rec, [a.arc.key for a in res.arcs])
        outs += out
        kept_result = apply_leave_out(res, out)
        if kept_result is None:
            dropped.append(res.cell.name)
        else:
            written.append(kept_result)
    path = liberty_path(root, kit.name, corner)
    text, kept = merged_text(kit, written, path, corner, run.stamp, tuple(dropped), judged[0][2].provenance)
    run.publish(path, text)
    state = run.log.written[run.show(path)]
    rows = {lo.row: row_line(lo.row, f"{lo.what} in {run.show(path)}", lo.bar, lo.measured, lo.reason) for lo in outs}
    pend = pending_path(root)
    old = read_text(pend, "pending list") if pend.exists() else ""
    run.publish(pend, with_rows(old, rows, tuple(run.cells), tuple(CELLS), pend))
    cells = len(written) + len(kept)
    print(f"liberty: {run.show(path)} {state}: {len(written)} cell(s) from this run"
          + (f", {len(kept)} kept as they were ({', '.join(kept)})" if kept else ""))
    for lo in outs:
        print(f"liberty: left out {lo.what}: {lo.measured} (PENDING.md row {lo.row})")
    figure = f"{cells} cells ({len(written)} from this run, {len(kept)} kept)"
    if outs:
        figure += "; left out: " + ", ".join(lo.what for lo in outs) + " (verify missed)"
    run.outcome("pass", figure, "header conventions equal to the kit's sky130_fd_sc_hd tt_025C_1v80 header; "
                "every cell and arc whose gate verify missed left out", tuple(rows))
    return 0
