"""Stage ``lvs``: netgen compares each cell's plain extracted netlist with its schematic."""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..kit import Kit
from .netgen import run_lvs


def main(kit: Kit, cells: tuple[str, ...], root: Path) -> int:
    """Return 1 unless every cell matches uniquely with no property or pin error."""
    failed = 0
    for name in cells:
        cell = get_cell(name)
        res = run_lvs(kit, cell.netlist(root, "plain", kit.name), cell.netlist(root, "sch", kit.name), name)
        if res.ok:
            print(f"lvs: {name}: {res.final}")
        else:
            failed = 1
            print(f"lvs: {name}: FAIL")
            for r in res.reasons():
                print(f"lvs: {name}:   {r}")
    return failed
