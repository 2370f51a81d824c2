"""Stage ``drc``: Magic ``drc(fast)`` (clean), ``drc(full)`` (only the untapped-cell rules)
and the kit's KLayout deck (clean) on every cell's ``.mag``."""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..errors import ToolError
from ..kit import Kit
from .drc import UNTAPPED_CELL_RULES, DrcReport, klayout_drc, magic_drc


def check_cell(kit: Kit, mag: Path) -> list[tuple[DrcReport, dict[str, int]]]:
    """Run the three checks on one layout; each report with its disallowed errors."""
    fast = magic_drc(kit, mag, "drc(fast)")
    full = magic_drc(kit, mag, "drc(full)")
    kl = klayout_drc(kit, mag)
    return [(fast, fast.unexpected()), (full, full.unexpected(UNTAPPED_CELL_RULES)), (kl, kl.unexpected())]


def main(kit: Kit, cells: tuple[str, ...], root: Path) -> int:
    """Print errors per rule; return 1 when any check fails."""
    failed = 0
    for name in cells:
        mag = get_cell(name).folder(root, kit.name) / f"{name}.mag"
        if not mag.is_file():
            raise ToolError(f"{mag}: no layout; run the layout stage first")
        for report, bad in check_cell(kit, mag):
            print(f"drc: {name}: {report.summary()}")
            if bad:
                failed = 1
                print(f"drc: {name}: FAIL {report.tool} {report.style}: "
                      + ", ".join(f"{r} x{n}" for r, n in sorted(bad.items())))
    return failed
