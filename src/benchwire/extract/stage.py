"""Stage ``extract``: ``<cell>.spice`` (plain) and ``<cell>.rc.spice`` (C only) from each ``.mag``."""
from __future__ import annotations

from ..cells import get_cell
from ..errors import ToolError
from ..run import Run
from .magic_extract import extract, read_netlist


def main(run: Run) -> int:
    """Extract every cell; return 1 when a netlist lacks one of the cell's pins."""
    kit, root = run.kit, run.root
    failed = 0
    for name in run.cells:
        cell = get_cell(name)
        mag = cell.folder(root, kit.name) / f"{name}.mag"
        if not mag.is_file():
            raise ToolError(f"{mag}: no layout; run the layout stage first")
        outs = (cell.netlist(root, "plain", kit.name), cell.netlist(root, "rc", kit.name))
        before = [p.read_bytes() if p.exists() else b"" for p in outs]
        ex = extract(kit, mag, *outs)
        for p, b in zip(outs, before):
            run.wrote(p, before=b)
        want = {p.name for p in cell.pins} | {p.name for p in cell.pg_pins}
        for path in (ex.plain, ex.rc):
            net = read_netlist(path, name)
            missing = want - set(net.ports)
            print(f"extract: {name}: {run.show(path)}: {len(net.devices)} devices, "
                  f"{len(net.caps)} capacitors, {net.total_cap * 1e15:.3f} fF total")
            if missing:
                failed = 1
                print(f"extract: {name}: FAIL {path.name} lacks ports {', '.join(sorted(missing))}")
    run.outcome("fail" if failed else "pass",
                f"{len(run.cells)} cell(s): plain and C-only netlists" + (", a port missing" if failed else
                                                                          ", every pin a port"))
    return failed
