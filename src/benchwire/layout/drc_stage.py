"""Stage ``drc``: Magic ``drc(fast)`` (clean), ``drc(full)`` (clean but for the waived untapped-cell
rules, printed with their counts) and the kit's KLayout deck (clean) on every cell's ``.mag``."""
from __future__ import annotations

import sys
from pathlib import Path

from ..cells import get_cell
from ..errors import ToolError
from ..kit import Kit
from ..pool import run_pool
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


def _check(job: tuple[Kit, Path]) -> list[tuple[DrcReport, dict[str, int]]]:
    """Pool work function: the three checks of one layout (each in a run folder of its own)."""
    kit, mag = job
    return check_cell(kit, mag)


def waived(report: DrcReport, bad: dict[str, int]) -> dict[str, int]:
    """Errors of ``report`` that the stage lets pass (the rules not in ``bad``)."""
    return {r: n for r, n in sorted(report.counts.items()) if n and r not in bad}


def waiver_line() -> str:
    """The waived rules and why, as the stage and the README state them."""
    return (f"waived in drc(full) only: {', '.join(sorted(UNTAPPED_CELL_RULES))} (a lone cell has no well tap; "
            "the taps come from tap cells placed in the row)")


def main(run: Run) -> int:
    """Print errors per rule and the waived ones with their counts; return 1 when any check fails."""
    kit, root = run.kit, run.root
    failed = []
    total_waived: dict[str, int] = {}
    print(f"drc: {waiver_line()}")
    mags = []
    for name in run.cells:
        mag = get_cell(name).folder(root, kit.name) / f"{name}.mag"
        if not mag.is_file():
            raise ToolError(f"{mag}: no layout; run the layout stage first")
        mags.append(mag)
    # the cells are independent: one task each (Magic fast, full, KLayout) in the process pool
    print(f"drc: {len(mags)} cell(s): magic drc(fast), drc(full), klayout each", file=sys.stderr, flush=True)
    checked = run_pool(_check, [(kit, m) for m in mags], run.jobs, "drc")
    for name, reports in zip(run.cells, checked):
        for report, bad in reports:
            print(f"drc: {name}: {report.summary()}")
            ok = waived(report, bad)
            if ok:
                print(f"drc: {name}: waived {report.tool} {report.style}: "
                      + ", ".join(f"{r} x{n}" for r, n in ok.items()))
                for r, n in ok.items():
                    total_waived[r] = total_waived.get(r, 0) + n
            if bad:
                failed.append(name)
                print(f"drc: {name}: FAIL {report.tool} {report.style}: "
                      + ", ".join(f"{r} x{n}" for r, n in sorted(bad.items())))
    waived_text = ", ".join(f"{r} x{n}" for r, n in sorted(total_waived.items())) or "none"
    n = len(run.cells)
    run.outcome("fail" if failed else "pass",
                f"{n - len(set(failed))} of {n} cell(s) clean in Magic fast, full and KLayout; waived: {waived_text}"
                + (f"; violations in {', '.join(dict.fromkeys(failed))}" if failed else ""),
                f"no violation but the untapped-cell rules {', '.join(sorted(UNTAPPED_CELL_RULES))} of drc(full)")
    return 1 if failed else 0
