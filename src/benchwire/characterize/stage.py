"""Stage ``characterize``: tables of every cell, saved under runs/ (not committed)."""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..kit import Kit
from .flow import DEFAULT_CORNER, characterize_cell


def result_path(root: Path, kit: str, corner: str, cell: str) -> Path:
    """Where a cell's characterisation result is kept."""
    return Path(root) / "runs" / kit / corner / f"{cell}.json"


def main(kit: Kit, cells: tuple[str, ...], root: Path, corner: str = DEFAULT_CORNER) -> int:
    for name in cells:
        res = characterize_cell(kit, get_cell(name), root, corner=corner)
        path = res.save(result_path(root, kit.name, corner, name))
        print(f"characterize: {name}: {sum(t['cell_rise'].size for t in (a.tables for a in res.arcs))} points/table, {path}")
    return 0
