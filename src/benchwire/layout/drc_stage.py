"""Stage ``drc``: Magic ``drc(fast)`` (clean), ``drc(full)`` (only the untapped-cell rules)
and the kit's KLayout deck (clean) on every cell's ``.mag``."""
from __future__ import annotations

import sys
from pathlib import Path

from ..cells import get_cell
from ..errors import ToolError
from ..kit import Kit
from ..run import Run
from .drc import UNTAPPED_CELL_RULES, DrcReport, klayout_drc, magic_drc


def check_cell(kit: Kit, mag: Path, say=lambda text: None) -> list[tuple[DrcReport, dict[str, int]]]:
    """Run the three checks on one layout; each report with its disallowed errors.

    ``say`` is told which check starts (progress for the user).
    """
    say("magic drc(fast)")
    fast = magic_drc(kit, mag, "drc(fast)")
    say("magic drc(full)")
    full = magic_drc(kit, mag, "drc(full)")
    say(f"klayout {kit.klayout_drc.name}")
    kl = klayout_drc(kit, mag)
    return [(fast, fast.unexpected()), (full, full.unexpected(UNTAPPED_CELL_RULES)), (kl, kl.unexpected())]


def main(run: Run) -> int:
    """Print errors per rule; return 1 when any check fails."""
    kit, root = run.kit, run.root
    failed = 0
    for name in run.cells:
        mag = get_cell(name).folder(root, kit.name) / f"{name}.mag"
        if not mag.is_file():
            raise ToolError(f"{mag}: no layout; run the layout stage first")
        def say(check: str, name: str = name) -> None:
            print(f"drc: {name}: running {check}...", file=sys.stderr, flush=True)

        for report, bad in check_cell(kit, mag, say):
            print(f"drc: {name}: {report.summary()}")
            if bad:
                failed = 1
                print(f"drc: {name}: FAIL {report.tool} {report.style}: "
                      + ", ".join(f"{r} x{n}" for r, n in sorted(bad.items())))
    return failed
