"""The tables benchwire builds: the cells' device sizes and the bench's; each built from its sweep, cached."""
from __future__ import annotations

from pathlib import Path

from ..errors import BenchwireError
from ..fsutil import cache_root, read_text
from ..kit import Kit
from ..spice.models import model_scale, netlist_geometries
from .sweep import POLARITY, DeviceSpec, run_sweep
from .table import DeviceTable, build_table, code_digest

#: The symmetry bench's device size (m): W = 1 um, L = 0.15 um, and the lengths of its scan.
BENCH_W = 1e-6
BENCH_L = 0.15e-6
SCAN_L = (0.15e-6, 0.5e-6, 1.0e-6)
#: Devices of the bench at the stated bias, and of the length scan.
BENCH_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SCAN_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def cell_specs(kit: Kit, root: Path) -> list[DeviceSpec]:
    """Every (device, W, L) of the extracted cell netlists under ``root/cells/<kit>/``.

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
        text = read_text(path, "cell netlist")
        for dev in POLARITY:
            for g in netlist_geometries(text, str(path), (dev,), scale):
                out.add(DeviceSpec(dev, round(g.w, 12), round(g.l, 12)))
    return sorted(out)


def bench_specs() -> list[DeviceSpec]:
    """The bench's sizes: every bench device at W = 1 um, L = 0.15 um, and the length scan."""
    out = {DeviceSpec(d, BENCH_W, BENCH_L) for d in BENCH_DEVICES}
    out |= {DeviceSpec(d, BENCH_W, l) for d in SCAN_DEVICES for l in SCAN_L}
    return sorted(out)


def table_path(spec: DeviceSpec, sweep_key: str) -> Path:
    """Cache file of the table fitted to one sweep result by this version of the fitting code."""
    return cache_root() / "devices" / f"{spec.name}-{sweep_key[:16]}-{code_digest()}.npz"


def table_for(kit: Kit, spec: DeviceSpec) -> DeviceTable:
    """The symmetric table of ``spec``: its sweep (cached by the runner), the fit (cached here)."""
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

