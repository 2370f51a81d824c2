"""Stage ``lvs``: netgen compares each cell's plain extracted netlist with its schematic."""
from __future__ import annotations

from ..cells import get_cell
from ..run import Run
from .netgen import run_lvs


def main(run: Run) -> int:
    """Return 1 unless every cell matches uniquely with no property or pin error."""
    kit, root = run.kit, run.root
    failed = 0
    bad = []
    for name in run.cells:
        cell = get_cell(name)
        res = run_lvs(kit, cell.netlist(root, "plain", kit.name), cell.netlist(root, "sch", kit.name), name)
        if res.ok:
            print(f"lvs: {name}: {res.final}")
        else:
            failed = 1
            bad.append(name)
            print(f"lvs: {name}: FAIL")
            for r in res.reasons():
                print(f"lvs: {name}:   {r}")
    n = len(run.cells)
    run.outcome("fail" if failed else "pass", f"{n - len(bad)} of {n} cell(s) match uniquely"
                + (f"; mismatch: {', '.join(bad)}" if bad else ""))
    return failed
