"""Draw a cell in Magic from its Tcl source; write GDS from a ``.mag``."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from ..errors import ToolError
from ..fsutil import write_atomic
from ..kit import Kit
from .tool import render, run_folder, run_magic, stage_mag, tcl_quote, template_text

_TIMESTAMP_RE = re.compile(r"^timestamp \d+$", re.M)

#: Fixed save time written into every generated ``.mag``. Not zero: Magic
#: warns about a zero timestamp whenever it loads the cell.
FIXED_TIMESTAMP = 1


def normalise_mag(text: str) -> str:
    """Replace Magic's save time (``timestamp <seconds>``) with :data:`FIXED_TIMESTAMP`.

    Regenerating a cell is then byte-identical. A stale timestamp at most
    makes Magic recompute the cell's bounding box in a parent.
    """
    if not _TIMESTAMP_RE.search(text):
        raise ToolError("saved .mag has no timestamp line; not a Magic layout")
    return _TIMESTAMP_RE.sub(f"timestamp {FIXED_TIMESTAMP}", text, count=1)


def draw_cell(kit: Kit, tcl: Path, out_mag: Path) -> Path:
    """Draw a cell by sourcing its Magic Tcl file, and save it as ``out_mag``.

    Parameters
    ----------
    kit : Kit
        The kit whose Magic technology draws the cell.
    tcl : Path
        Tcl source with box/paint/label/port commands; it draws into the
        current (empty) cell, with the procedures of the packaged
        ``templates/cell_procs.tcl`` (``bw_rect``, ``bw_port``, ``bw_row``,
        ``bw_abstract``) already defined.
    out_mag : Path
        The ``.mag`` to write; its stem is the cell name. Written atomically,
        with a normalised timestamp.

    Returns
    -------
    Path
        ``out_mag``.

    Raises
    ------
    ToolError
        When the Tcl source is missing or Magic fails on it (the message names it).
    """
    tcl, out_mag = Path(tcl), Path(out_mag)
    if not tcl.is_file():
        raise ToolError(f"{tcl}: no such cell Tcl source")
    if out_mag.suffix != ".mag":
        raise ToolError(f"{out_mag}: output must be a .mag file")
    cell = out_mag.stem
    with run_folder("draw") as folder:
        local = folder / "cell_source.tcl"
        shutil.copyfile(tcl, local)
        procs = folder / "cell_procs.tcl"
        procs.write_text(template_text("layout", "cell_procs.tcl"))
        script = render(template_text("layout", "draw.tcl"), str(tcl), cell=cell, tcl=tcl_quote(local.name),
                        procs=tcl_quote(procs.name))
        run_magic(kit, script, folder, tcl)
        saved = folder / f"{cell}.mag"
        if not saved.is_file():
            raise ToolError(f"{tcl}: magic did not save {saved.name}")
        text = normalise_mag(saved.read_text())
    write_atomic(out_mag, text)
    return out_mag


def write_gds(kit: Kit, mag: Path, out_gds: Path) -> Path:
    """Write the GDS of a ``.mag`` (for KLayout; never committed)."""
    mag, out_gds = Path(mag), Path(out_gds)
    with run_folder("gds") as folder:
        cell = stage_mag(mag, folder)
        script = render(template_text("layout", "gds.tcl"), str(mag), cell=cell, gds=tcl_quote("out.gds"))
        run_magic(kit, script, folder, mag)
        gds = folder / "out.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise ToolError(f"{mag}: magic wrote no GDS")
        write_atomic(out_gds, gds.read_bytes())
    return out_gds
