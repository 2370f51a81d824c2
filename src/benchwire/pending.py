"""The generated block of PENDING.md: one row per cell or arc the liberty stage left out of the library.

The rows stand between two marker comments under their own heading; the liberty stage rewrites
the rows of the cells it writes and keeps the others' (a ``--cell`` run), so a row goes when its
cell's gates pass. They are read like every other row (:func:`benchwire.report.pending_rows`), and
no expected failure names them: a missed accuracy gate fails the run that measured it.
"""
from __future__ import annotations

from pathlib import Path

from .errors import BenchwireError

BEGIN = "<!-- left-out rows: begin (written by the liberty stage from the verify records; do not edit) -->"
END = "<!-- left-out rows: end -->"
HEADER = ("| row | figure | bar | last measured | reason |", "|---|---|---|---|---|")
#: Row names of the block start so (``left-out-<cell>`` or ``left-out-<cell>-<related_pin>-<pin>``).
PREFIX = "left-out-"
#: The section appended to a PENDING.md that has no block yet.
SECTION = ("## Left out of the library", "",
           "Cells and arcs whose accuracy gate the verify stage missed, left out of the written Liberty by the "
           "liberty stage, which writes these rows from the verify records (a row goes when its gate passes). "
           "A missed accuracy gate fails the run that measured it; no expected failure names these rows.", "")


def pending_path(root: Path) -> Path:
    return Path(root) / "PENDING.md"


def _markers(lines: list[str], path: Path | str) -> tuple[int, int] | None:
    """Line indices of the begin and end markers; None when the file has neither.

    Raises
    ------
    BenchwireError
        Naming the file and line when a marker is missing, doubled or out of order.
    """
    begins = [i for i, ln in enumerate(lines) if ln.strip() == BEGIN]
    ends = [i for i, ln in enumerate(lines) if ln.strip() == END]
    if not begins and not ends:
        return None
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        at = (begins[1:] or ends[1:] or begins or ends)[0] + 1
        raise BenchwireError(f"{path}:{at}: the left-out rows need one begin marker and, after it, one end marker "
                             f"({len(begins)} begin, {len(ends)} end)")
    return begins[0], ends[0]


def row_name(line: str) -> str:
    """The first column of a table line."""
    return line.strip().strip("|").split("|")[0].strip()


def generated_rows(text: str, path: Path | str = "PENDING.md") -> dict[str, str]:
    """Row name -> table line of each row between the markers (none when there is no block)."""
    lines = text.splitlines()
    span = _markers(lines, path)
    if span is None:
        return {}
    return {row_name(ln): ln for ln in lines[span[0] + 1:span[1]]
            if ln.startswith("|") and row_name(ln).startswith(PREFIX)}


def row_cell(name: str, cells: tuple[str, ...]) -> str | None:
    """The cell of a generated row name among ``cells``, or None (a cell name holds no ``-``, so at
    most one fits)."""
    return next((c for c in cells if name == PREFIX + c or name.startswith(f"{PREFIX}{c}-")), None)


def _cell(text: str) -> str:
    return " ".join(str(text).split()).replace("|", "\\|")


def row_line(row: str, figure: str, bar: str, measured: str, reason: str) -> str:
    """One table line; ``|`` in a value is escaped, blanks collapsed."""
    return "| " + " | ".join(_cell(t) for t in (row, figure, bar, measured, reason)) + " |"


def with_rows(text: str, rows: dict[str, str], cells: tuple[str, ...], order: tuple[str, ...],
              path: Path | str = "PENDING.md") -> str:
    """PENDING.md ``text`` whose generated rows of ``cells`` are ``rows`` (name -> line) (pure).

    The rows of other cells are kept; rows follow ``order`` (library order) by cell, then any
    other. A file without the block gets the section (:data:`SECTION`) and the block at its end;
    an empty block is the two markers alone.

    Raises
    ------
    BenchwireError
        Naming ``path`` and line when the markers are malformed.
    """
    lines = text.splitlines()
    span = _markers(lines, path)
    if span is None:
        lines += ["", *SECTION, BEGIN, END]
        span = (len(lines) - 2, len(lines) - 1)
    known = tuple(dict.fromkeys((*order, *cells)))
    kept = {n: ln for n, ln in generated_rows("\n".join(lines), path).items() if row_cell(n, known) not in cells}
    every = {**kept, **rows}
    rank = {c: k for k, c in enumerate(known)}
    names = sorted(every, key=lambda n: (rank.get(row_cell(n, known), len(rank)), n))
    body = [*HEADER, *(every[n] for n in names)] if names else []
    out = lines[:span[0] + 1] + body + lines[span[1]:]
    return "\n".join(out) + "\n"
