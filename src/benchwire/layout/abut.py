"""Abutment check: cells butted, mirrored and in rail-sharing flipped rows in one Magic cell, then DRC."""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Sequence

from ..errors import ToolError
from ..fsutil import read_text
from ..kit import Kit
from .drc import DrcReport, magic_drc
from .tool import render, run_folder, run_magic, stage_mag, template_text

#: Name of the Magic cell holding the rows of instances, and of its flattened copy.
ROW_CELL = "bw_abut_row"
FLAT_CELL = "bw_abut_flat"

#: Copies of each cell in a row, left to right (DEF orientations of the middle
#: row): the cell, the cell again, its left-right mirror image (FN, as placers
#: flip cells), the cell once more.
PATTERN = ("N", "N", "FN", "N")

#: Rows: (row number, flipped top-bottom). Row 0 holds the cells as drawn; row 1
#: above shares its VPWR rail and row -1 below its VGND rail, both flipped, as
#: placement rows alternate.
ROWS = ((0, False), (1, True), (-1, True))

#: Orientation of a cell in a flipped row: N -> FS, FN -> S.
FLIPPED = {"N": "FS", "FN": "S"}

_FIXED_BBOX_RE = re.compile(r"^string FIXED_BBOX -?\d+ -?\d+ -?\d+ -?\d+$", re.M)
_CELL_NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_PLACE_RE = re.compile(r"BW_PLACE\t(\w+)\t(N|FN|FS|S)\t(-?\d+)\t(-?\d+)\t(\d+)\t(\d+)")


@dataclass(frozen=True)
class Placement:
    """One instance of the rows, as Magic placed it.

    Attributes
    ----------
    cell : str
        Cell name.
    orient : str
        DEF orientation: N, FN (mirrored left-right), FS (mirrored top-bottom), S (both).
    x, y : int
        Lower-left corner of the instance's FIXED_BBOX (Magic internal units).
    width, height : int
        FIXED_BBOX size (Magic internal units).
    """

    cell: str
    orient: str
    x: int
    y: int
    width: int
    height: int


@dataclass(frozen=True)
class AbutmentReport:
    """What :func:`abutment_drc` placed and what DRC found.

    Attributes
    ----------
    drc : DrcReport
        Error boxes of the flattened rows per rule.
    placements : tuple of Placement
        The instances, row by row (:data:`ROWS`), left to right.
    """

    drc: DrcReport
    placements: tuple[Placement, ...]


def row_order(cells: Sequence[str]) -> list[tuple[str, str, int]]:
    """The instances of the abutment rows, in placing order (a pure function).

    Each row holds every cell in turn as :data:`PATTERN`, all butted at their
    FIXED_BBOX widths: each cell's right edge meets its own left edge and its
    own right edge, its left edge meets its own left edge, and the last copy's
    right edge meets the next cell's left edge. The rows (:data:`ROWS`) stack
    every copy on flipped copies of itself across both rails.

    Parameters
    ----------
    cells : sequence of str
        Cell names in row order.

    Returns
    -------
    list of (str, str, int)
        Cell name, DEF orientation and row number per instance.
    """
    return [(cell, FLIPPED[orient] if flipped else orient, row)
            for row, flipped in ROWS for cell in cells for orient in PATTERN]


def parse_placements(text: str, subject: Path) -> tuple[Placement, ...]:
    """Read the ``BW_PLACE`` lines printed by the abutment template."""
    out = []
    for line in text.splitlines():
        if not line.startswith("BW_PLACE\t"):
            continue
        m = _PLACE_RE.fullmatch(line)
        if not m:
            raise ToolError(f"{subject}: unreadable magic placement line {line!r}")
        cell, orient, *nums = m.groups()
        out.append(Placement(cell, orient, *(int(v) for v in nums)))
    return tuple(out)


def abutment_drc(kit: Kit, mags: Sequence[Path], style: str = "drc(fast)") -> AbutmentReport:
    """Butt the cells of ``mags`` as :func:`row_order` says and run Magic DRC on the whole.

    The rows are built from instances in a new cell, each placed by its
    ``FIXED_BBOX``, then flattened and checked in one DRC style over the rows
    and a margin around them.

    Parameters
    ----------
    kit : Kit
        Kit whose Magic technology holds the rules.
    mags : sequence of Path
        Layouts (``.mag``, each with a FIXED_BBOX at the origin, all of one
        height), in row order, with distinct cell names.
    style : str
        Magic DRC style.

    Returns
    -------
    AbutmentReport
        The DRC errors per rule (its subject names the cells) and the placements.

    Raises
    ------
    ToolError
        When a layout is missing or has no FIXED_BBOX (naming it), the heights
        differ, Magic fails, or Magic placed other instances than asked.
    """
    mags = [Path(m) for m in mags]
    if not mags:
        raise ToolError("abutment check needs at least one cell")
    if not re.fullmatch(r"drc\([a-z]+\)", style):
        raise ToolError(f"{mags[0]}: not a Magic DRC style: {style!r}")
    names = [m.stem for m in mags]
    if len(set(names)) != len(names):
        raise ToolError(f"abutment row names a cell twice: {', '.join(names)}")
    for mag, name in zip(mags, names):
        if not _CELL_NAME_RE.fullmatch(name) or name in (ROW_CELL, FLAT_CELL):
            raise ToolError(f"{mag}: cell name {name!r} cannot be placed in an abutment row")
        if mag.suffix != ".mag" or not mag.is_file():
            raise ToolError(f"{mag}: no such Magic layout (.mag)")
        if not _FIXED_BBOX_RE.search(read_text(mag, "Magic layout", ToolError)):
            raise ToolError(f"{mag}: no FIXED_BBOX property; cannot butt the cell in a row")
    subject = Path(f"abutment rows of {', '.join(names)}")
    order = row_order(names)
    with run_folder("abut") as folder:
        for mag in mags:
            stage_mag(mag, folder)
        script = render(template_text("layout", "abut.tcl"), str(subject), row=ROW_CELL, flat=FLAT_CELL,
                        cells=" ".join(names), order=" ".join(f"{{{c} {o} {r}}}" for c, o, r in order))
        out = run_magic(kit, script, folder, subject)
        placements = parse_placements(out, subject)
        if [(p.cell, p.orient, p.y // p.height) for p in placements] != order:
            raise ToolError(f"{subject}: magic placed {len(placements)} instances, not the {len(order)} asked for")
        flat = folder / f"{FLAT_CELL}.mag"
        if not flat.is_file():
            raise ToolError(f"{subject}: magic saved no flattened rows")
        report = magic_drc(kit, flat, style)
    return AbutmentReport(drc=replace(report, subject=subject), placements=placements)
