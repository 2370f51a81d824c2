"""Stage ``layout``: draw every cell in Magic from ``cells/<kit>/<cell>/<cell>.tcl``."""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..errors import ToolError
from ..kit import Kit
from .magic import draw_cell


def main(kit: Kit, cells: tuple[str, ...], root: Path) -> int:
    """Write ``<cell>.mag`` beside each cell's Tcl source; returns 0 (errors raise ToolError)."""
    for name in cells:
        folder = get_cell(name).folder(root, kit.name)
        tcl = folder / f"{name}.tcl"
        if not tcl.is_file():
            raise ToolError(f"{tcl}: cell {name} has no Magic Tcl source")
        mag = draw_cell(kit, tcl, folder / f"{name}.mag")
        print(f"layout: {name}: drew {mag.relative_to(root) if mag.is_relative_to(root) else mag}")
    return 0
