"""Characterise a cell of the checkout: conditions from the kit header, tables, pin caps, area."""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import Cell
from ..errors import BenchwireError
from ..fsutil import read_text
from ..kit import Kit
from ..liberty.header import LibHeader, read_header
from ..spice.models import model_set
from ..spice.runner import ngspice_version
from .nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS, Conditions, combinational_arc, input_capacitance
from .result import ArcResult, CellResult
from .tasks import Supply

#: Corner of the first library; its header is read from the kit's sky130_fd_sc_hd Liberty.
DEFAULT_CORNER = "tt_025C_1v80"
_FET_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff"}


def fet_corner(corner: str) -> str:
    """FET model corner of a Liberty corner name such as ``tt_025C_1v80``."""
    key = corner.split("_")[0]
    if key not in _FET_CORNER:
        raise BenchwireError(f"corner {corner!r}: unknown process corner {key!r}")
    return _FET_CORNER[key]


def conditions(kit: Kit, corner: str = DEFAULT_CORNER) -> tuple[LibHeader, Conditions]:
    """Kit header and the shared task conditions (supply, temperature, trip points, models)."""
    h = read_header(kit.hd_liberty(corner))
    oc = h.operating_conditions
    cond = Conditions(Supply(oc.voltage, oc.temperature), h.thresholds, model_set(kit, fet_corner(corner)))
    return h, cond


def mag_area(mag: Path) -> float:
    """Cell area (um^2) from the ``FIXED_BBOX`` of a Magic ``.mag`` drawn with ``magscale 1 2``."""
    text = read_text(mag, "Magic layout")
    m = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text)
    scale = re.search(r"magscale (\d+) (\d+)", text)
    if not m or not scale:
        raise BenchwireError(f"{mag}: no FIXED_BBOX or magscale")
    x0, y0, x1, y1 = (int(g) for g in m.groups())
    unit = 0.01 * int(scale.group(1)) / int(scale.group(2))  # um per internal unit (sky130A lambda 0.01 um)
    return (x1 - x0) * unit * (y1 - y0) * unit


def characterize_cell(kit: Kit, cell: Cell, root: Path, netlist: Path | None = None,
                      corner: str = DEFAULT_CORNER, transitions=DEFAULT_TRANSITIONS,
                      loads=DEFAULT_LOADS, workers: int | None = None) -> CellResult:
    """Characterise every arc and input pin of ``cell``.

    Parameters
    ----------
    netlist : Path, optional
        Netlist to simulate; the extracted ``.rc.spice`` beside the layout by default.
    """
    root = Path(root)
    netlist = Path(netlist) if netlist is not None else cell.netlist(root, "rc", kit.name)
    if not netlist.exists():
        raise BenchwireError(f"{netlist}: netlist missing (run 'benchwire extract' first)")
    h, cond = conditions(kit, corner)
    arcs = [ArcResult(a, combinational_arc(cell, a, netlist, cond, transitions, loads, workers)) for a in cell.arcs]
    caps = {}
    for pin in cell.inputs:
        arc = next(a for a in cell.arcs if a.related_pin == pin.name)
        caps[pin.name] = input_capacitance(cell, arc, netlist, cond, workers=workers)
    try:
        rel = str(netlist.resolve().relative_to(root.resolve()))
    except ValueError:
        rel = str(netlist)
    area = mag_area(cell.folder(root, kit.name) / f"{cell.name}.mag")
    prov = {"models": cond.models.description, "corner": corner, "simulator": ngspice_version(),
            "netlists": "Magic-extracted with parasitic capacitance (.rc.spice)" if rel.endswith(".rc.spice") else rel}
    return CellResult(cell, rel, area, caps, arcs, prov)
