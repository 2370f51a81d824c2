"""Stage ``layout``: draw every cell in Magic from ``cells/<kit>/<cell>/<cell>.tcl``."""
from __future__ import annotations

from ..cells import get_cell
from ..errors import ToolError
from ..run import Run
from .magic import draw_cell


def main(run: Run) -> int:
    """Write ``<cell>.mag`` beside each cell's Tcl source; returns 0 (errors raise ToolError)."""
    kit, root = run.kit, run.root
    for name in run.cells:
        folder = get_cell(name).folder(root, kit.name)
        tcl = folder / f"{name}.tcl"
        if not tcl.is_file():
            raise ToolError(f"{tcl}: cell {name} has no Magic Tcl source")
        mag = folder / f"{name}.mag"
        before = mag.read_bytes() if mag.exists() else b""
        draw_cell(kit, tcl, mag)
        run.wrote(mag, before=before)
        print(f"layout: {name}: drew {run.show(mag)} ({run.log.written[run.show(mag)]})", flush=True)
    run.outcome("pass", f"{len(run.cells)} cell(s) drawn from their Tcl sources")
    return 0
