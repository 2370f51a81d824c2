"""Before/after of two Liberty files of the same cells: cell_rise and cell_fall per cell and arc.

Usage: ``python3 scripts/liberty_delta.py BEFORE.lib AFTER.lib`` (a file of an older commit:
``git show <commit>:liberty/<name>.lib > before.lib``). Prints a Markdown table: each arc's
delay at one ring-stage-like point (50 ps input transition, 5 fF load) in both files, and the
median change of each table over a 7 x 7 log-spaced set of points inside both grids (the tables
looked up bilinearly, as OpenSTA does).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from benchwire.cells import CELLS
from benchwire.liberty.header import LibertyError
from benchwire.liberty.reader import read_arc_tables
from benchwire.verify.interp import table_lookup

#: The point each arc's delay is quoted at: input transition (s), load (F).
POINT = (50e-12, 5e-15)
#: Points per axis of the median change.
N_AXIS = 7


def shared_points(a: dict, b: dict, n: int = N_AXIS) -> list[tuple[float, float]]:
    """``n`` x ``n`` log-spaced (transition, load) points inside both tables' grids (s, F)."""
    lo1, hi1 = max(a["index_1"][0], b["index_1"][0]), min(a["index_1"][-1], b["index_1"][-1])
    lo2, hi2 = max(a["index_2"][0], b["index_2"][0]), min(a["index_2"][-1], b["index_2"][-1])
    return [(float(x), float(y)) for x in np.geomspace(lo1, hi1, n) for y in np.geomspace(lo2, hi2, n)]


def delta_rows(before: Path, after: Path) -> list[str]:
    """One Markdown row per cell, arc and delay table present in both files."""
    rows = []
    for name, cell in CELLS.items():
        for arc in cell.arcs:
            try:
                a = read_arc_tables(before, name, arc.related_pin, arc.pin)
                b = read_arc_tables(after, name, arc.related_pin, arc.pin)
            except LibertyError:
                continue
            pts = shared_points(a, b)
            for table in ("cell_rise", "cell_fall"):
                va, vb = (table_lookup(t["index_1"], t["index_2"], t[table], *POINT) for t in (a, b))
                med = np.median([table_lookup(b["index_1"], b["index_2"], b[table], *p)
                                 / table_lookup(a["index_1"], a["index_2"], a[table], *p) - 1 for p in pts])
                rows.append(f"| {name} | {arc.related_pin}->{arc.pin} | {table} | {va * 1e12:.2f} | "
                            f"{vb * 1e12:.2f} | {100 * (vb / va - 1):+.1f} % | {100 * med:+.1f} % |")
    return rows


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    print(f"| cell | arc | table | before (ps) | after (ps) | change at {POINT[0] * 1e12:g} ps, "
          f"{POINT[1] * 1e15:g} fF | median change ({N_AXIS} x {N_AXIS} points) |")
    print("|---|---|---|---|---|---|---|")
    for row in delta_rows(Path(argv[0]), Path(argv[1])):
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
