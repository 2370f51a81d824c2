"""The tables benchwire builds: the cells' device instances and the bench's; each built from its sweep, cached.

A cell table is built for every distinct :class:`.spec.DeviceSpec` of the extracted (RC)
netlists: device, size and the instance parameters ``nrd nrs sa sb`` (``sa``/``sb`` as the
sorted pair). The bench's tables stay at the kit subcircuit's defaults (no stress, ``nrd =
nrs = 0.14/w``): the specification's bench is a device of the stated size, not a cell's
instance. A device with ``nrd != nrs`` takes a table per direction (:mod:`.directed`).
"""
from __future__ import annotations

from pathlib import Path

from ..errors import BenchwireError
from ..fsutil import cache_root, read_text
from ..kit import Kit
from ..spice.models import model_scale
from .directed import DirectedTable
from .spec import DeviceSpec, netlist_specs
from .sweep import run_sweep
from .table import DeviceTable, build_table, code_digest

#: The symmetry bench's device size (m): W = 1 um, L = 0.15 um, and the lengths of its scan.
BENCH_W = 1e-6
BENCH_L = 0.15e-6
SCAN_L = (0.15e-6, 0.5e-6, 1.0e-6)
#: Devices of the bench at the stated bias, and of the length scan.
BENCH_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SCAN_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def cell_specs(kit: Kit, root: Path) -> list[DeviceSpec]:
    """Every distinct device spec (device, W, L, nrd, nrs, sa, sb) of the extracted cell netlists
    under ``root/cells/<kit>/`` (the RC netlists; the plain ones carry the same devices).

    Raises
    ------
    BenchwireError
        Naming the folder when there is no extracted netlist, or the file with a bad device.
    """
    folder = Path(root) / "cells" / kit.name
    files = sorted(folder.glob("*/*.rc.spice"))
    if not files:
        raise BenchwireError(f"{folder}: no extracted cell netlists (*.rc.spice); run the extract stage")
    scale = model_scale(kit.model_dir / "models_global.spice")
    out: set[DeviceSpec] = set()
    for path in files:
        out |= netlist_specs(read_text(path, "cell netlist"), str(path), scale)
    return sorted(out)


def sweep_specs(specs: list[DeviceSpec]) -> list[DeviceSpec]:
    """The sweeps ``specs``' tables need: each spec, and the reverse of each asymmetric one (pure)."""
    return sorted(set(specs) | {s.reversed() for s in specs if not s.symmetric})


def bench_specs() -> list[DeviceSpec]:
    """The bench's sizes: every bench device at W = 1 um, L = 0.15 um, and the length scan."""
    out = {DeviceSpec(d, BENCH_W, BENCH_L) for d in BENCH_DEVICES}
    out |= {DeviceSpec(d, BENCH_W, l) for d in SCAN_DEVICES for l in SCAN_L}
    return sorted(out)


def table_path(spec: DeviceSpec, sweep_key: str) -> Path:
    """Cache file of the table fitted to one sweep result by this version of the fitting code."""
    return cache_root() / "devices" / f"{spec.name}-{sweep_key[:16]}-{code_digest()}.npz"


def symmetric_table(kit: Kit, spec: DeviceSpec) -> DeviceTable:
    """The symmetric table fitted to the sweep of ``spec`` (drain the high side): its sweep
    (cached by the runner), the fit (cached here)."""
    data = run_sweep(kit, spec)
    path = table_path(spec, data.key)
    if path.exists():
        try:
            return DeviceTable.load(path)
        except BenchwireError:
            path.unlink(missing_ok=True)
    table = build_table(data)
    table.save(path)
    table.source = str(path)
    return table


def table_for(kit: Kit, spec: DeviceSpec) -> DeviceTable | DirectedTable:
    """The table of ``spec``: symmetric when ``nrd == nrs``, else one per direction (:mod:`.directed`)."""
    if spec.symmetric:
        return symmetric_table(kit, spec)
    return DirectedTable(spec, symmetric_table(kit, spec), symmetric_table(kit, spec.reversed()))
