"""Stage ``lvs``: netgen compares each cell's plain extracted netlist with its schematic, and
:mod:`.rccheck` the RC netlist (the one simulated) with the same schematic and, with the plain
netlist, with a fresh extraction of the layout."""
from __future__ import annotations

from ..cells import get_cell
from ..run import Run
from .netgen import run_lvs
from .rccheck import COMPARED, check_cell_rc

#: What the stage requires of each cell (the spine's bar).
BAR = ("netgen: unique match, no property or pin errors; RC netlist: same ports and devices "
       "(type, W, L, nf, m, connectivity) as the schematic, and the same as " + COMPARED)


def main(run: Run) -> int:
    """Return 1 unless every cell matches uniquely with no property or pin error, and its RC
    netlist equals its schematic and (with the plain netlist) a fresh extraction of its layout."""
    kit, root = run.kit, run.root
    bad, rc_bad = [], []
    for name in run.cells:
        cell = get_cell(name)
        sch = cell.netlist(root, "sch", kit.name)
        res = run_lvs(kit, cell.netlist(root, "plain", kit.name), sch, name)
        if res.ok:
            print(f"lvs: {name}: {res.final}")
        else:
            bad.append(name)
            print(f"lvs: {name}: FAIL")
            for r in res.reasons():
                print(f"lvs: {name}:   {r}")
        rc = check_cell_rc(kit, cell, root)
        if rc.ok:
            print(f"lvs: {name}: RC netlist equals the schematic ({rc.schematic.ports} ports, "
                  f"{rc.schematic.devices} devices) and {rc.layout.summary()}")
        else:
            rc_bad.append(name)
            print(f"lvs: {name}: RC netlist FAIL ({run.show(rc.schematic.rc_path)} against "
                  f"{run.show(rc.schematic.sch_path)} and a fresh extraction of {run.show(rc.layout.mag)})")
            for m in rc.mismatches:
                print(f"lvs: {name}:   {m}")
    n = len(run.cells)
    figure = (f"{n - len(bad)} of {n} cell(s) match uniquely" + (f"; mismatch: {', '.join(bad)}" if bad else "")
              + f"; RC netlists: {n - len(rc_bad)} of {n} equal the schematic and a fresh extraction"
              + (f"; differ: {', '.join(rc_bad)}" if rc_bad else ""))
    failed = 1 if bad or rc_bad else 0
    run.outcome("fail" if failed else "pass", figure, BAR)
    return failed
