"""Which cells and arcs a written library holds, for the stages that read it after the liberty stage
(sta, synth, ring, path): a cell or arc the liberty stage left out is skipped there, named with why."""
from __future__ import annotations

from pathlib import Path

from ..fsutil import read_text
from ..pending import generated_rows, pending_path
from .header import LibertyError
from .merge import library_parts
from .reader import children, find_cell, read_arc_tables, read_pin_attrs, timing_key


def group_names(keys: list[tuple[str, ...]]) -> list[str]:
    """The group of each timing key (related_pin, timing_type, timing_sense, when) of one pin, as
    :attr:`benchwire.cells.Arc.group` names it (pure): the timing type of a three-state group, the
    sense of one of several combinational groups of a related pin, else ``""``."""
    out = []
    for rp, ttype, sense, _ in keys:
        if ttype != "combinational":
            out.append(ttype)
        elif sum(1 for k in keys if k[0] == rp and k[1] == "combinational") > 1:
            out.append(sense)
        else:
            out.append("")
    return out


def library_arcs(path: Path) -> dict[str, set[tuple[str, str, str]]]:
    """Cell -> its timing arcs (related_pin, pin, group) in the library at ``path`` (:func:`group_names`).

    Raises
    ------
    LibertyError
        Naming ``path`` (and the line) when it is not one whole library.
    """
    text = read_text(path, "Liberty", LibertyError)
    out: dict[str, set[tuple[str, str, str]]] = {}
    for name in library_parts(path, text).cells:
        span = find_cell(text, path, name)
        arcs: set[tuple[str, str, str]] = set()
        for p in children(text, span):
            if p.kind != "pin":
                continue
            keys = [timing_key(text, t) for t in children(text, p) if t.kind == "timing"]
            arcs |= {(k[0], p.name, g) for k, g in zip(keys, group_names(keys))}
        out[name] = arcs
    return out


def check_cells(path: Path, names) -> None:
    """Read every timing table and pin attribute of the cells ``names`` of the library at ``path``
    with the reader's checks (:mod:`benchwire.liberty.reader`): a merge keeps no cell with a value
    that is not a number, of the wrong sign, or on axes that differ.

    Raises
    ------
    LibertyError
        One line naming ``path`` and the line.
    """
    text = read_text(path, "Liberty", LibertyError)
    for name in library_parts(path, text).cells:
        if name in names:
            span = find_cell(text, path, name)
            for p in children(text, span):
                for t in (children(text, p) if p.kind == "pin" else ()):
                    if t.kind == "timing":
                        rp, ttype, _, when = timing_key(text, t)
                        read_arc_tables(path, name, rp, p.name, ttype, when)
            read_pin_attrs(path, name)


def absent(root: Path, path: Path, wanted: dict[str, list[tuple[str, ...]]]) -> dict[str, str]:
    """The cells of ``wanted`` (cell -> the arcs a stage needs of it) that the library at ``path``
    does not hold whole, each with why: not in the library, or which arc is missing, and the
    PENDING.md row that left it out when there is one. Empty when every one is there.
    """
    have = library_arcs(path)
    pend = pending_path(root)
    rows = generated_rows(read_text(pend, "pending list"), pend) if pend.exists() else {}
    out = {}
    for cell, arcs in wanted.items():
        if cell not in have:
            row = f"left-out-{cell}"
            out[cell] = f"not in {path.name}" + (f" (left out: PENDING.md row {row})" if row in rows else "")
            continue
        keys = [tuple(a) + ("",) * (3 - len(a)) for a in arcs]
        gone = [k for k in keys if k not in have[cell]]
        if gone:
            named = [f"left-out-{cell}-{rp}-{pin}" + (f"-{g}" if g else "") for rp, pin, g in gone]
            known = [r for r in named if r in rows]
            out[cell] = (f"arc {', '.join(f'{rp}->{pin}' + (f' {g}' if g else '') for rp, pin, g in gone)} "
                         f"not in {path.name}"
                         + (f" (left out: PENDING.md row {', '.join(known)})" if known else ""))
    return out
