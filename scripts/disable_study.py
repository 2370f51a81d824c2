"""The disable-criterion study of a tri-state buffer, by hand: prints the report's Markdown, writes the plot.

Usage: ``python3 scripts/disable_study.py NETLIST [PNG]``. NETLIST holds ``bw_ebufn_1`` (schematic, plain
or extracted); the kit's own netlist of its peer runs beside it. Everything is
:mod:`benchwire.verify.disable_report` (the verify stage runs the same); runs are cached.
``BENCHWIRE_JOBS`` sets the workers.
"""
from __future__ import annotations

import sys
from pathlib import Path

from benchwire.fsutil import write_atomic
from benchwire.kit import load_kit
from benchwire.verify.disable_report import run_disable_study, study_lines, study_png


def main(netlist: Path, png: Path | None) -> None:
    study = run_disable_study(load_kit(), netlist, None)
    print("\n".join(study_lines(study, png.name if png else None)))
    if png is not None:
        write_atomic(png, study_png(study))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__.split("\n\n")[1])
    main(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve() if len(sys.argv) == 3 else None)
