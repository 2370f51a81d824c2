"""Stage ``liberty``: write liberty/benchwire_<kit>_<corner>.lib from the characterisation results."""
from __future__ import annotations

from pathlib import Path

from ..characterize.flow import DEFAULT_CORNER
from ..characterize.result import CellResult
from ..characterize.stage import result_path
from ..kit import Kit
from ..run import Run, Stamp
from .header import read_header
from .writer import write_liberty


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


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    results = [CellResult.load(result_path(run.root, run.kit.name, corner, c)) for c in run.cells]
    path = build_liberty(run.kit, results, liberty_path(run.root, run.kit.name, corner), corner, run.stamp)
    print(f"liberty: wrote {run.show(path)}")
    return 0
