"""The RC netlist (the one simulated) against the schematic and against a fresh extraction of the layout.

Characterisation, verify and the path and ring decks simulate a cell's
``.rc.spice`` (Magic's extraction with parasitic capacitors), while netgen only
compares the plain ``.spice`` with the schematic. :func:`check_cell_rc` closes
that gap with two comparisons:

* against the schematic (:func:`check_rc_netlist`, no tool run): ports and
  devices, as below;
* against a fresh Magic extraction of the cell's ``.mag``
  (:func:`benchwire.lvs.layoutref.check_layout`): each net's total
  capacitance and each net pair's, every device parameter, and the plain
  netlist's devices against the RC netlist's.

The schematic comparison is :mod:`.schcheck`'s, the layout comparison
:mod:`.layoutref`'s (with :mod:`.capcheck`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell
from ..errors import CheckError
from ..kit import Kit
from .layoutref import COMPARED, REFERENCE, LayoutCheck, check_layout
from .schcheck import RcCheck, check_rc_netlist
from .subckt import RcNetlistError, read_subckt

__all__ = ["COMPARED", "RcCheck", "RcMismatchError", "RcNetlistError", "RcVerdict", "check_cell_rc",
           "check_rc_netlist", "read_subckt", "require_rc_matches"]


class RcMismatchError(CheckError):
    """A cell's RC or plain netlist differs from its schematic or its layout; the message names the file
    and the first difference."""


@dataclass(frozen=True)
class RcVerdict:
    """A cell's RC netlist against its schematic and (with the plain netlist) against its layout."""

    schematic: RcCheck
    layout: LayoutCheck

    @property
    def ok(self) -> bool:
        return self.schematic.ok and self.layout.ok

    @property
    def mismatches(self) -> tuple[str, ...]:
        return self.schematic.mismatches + self.layout.mismatches


def check_cell_rc(kit: Kit, cell: Cell, root: Path, rc_path: Path | None = None) -> RcVerdict:
    """A cell's RC netlist against its schematic, and with its plain netlist against a fresh
    extraction of its layout (see the module notes).

    Parameters
    ----------
    kit : Kit
        Kit whose Magic setup extracts the layout afresh.
    cell : Cell
        The cell; its schematic, plain netlist and ``.mag`` are the ones beside its layout under ``root``.
    root : Path
        Checkout holding ``cells/<kit>/<cell>/``.
    rc_path : Path, optional
        RC netlist to check; the cell's ``<cell>.rc.spice`` by default.

    Raises
    ------
    RcNetlistError
        Naming the file when a netlist is unreadable or malformed.
    ToolError
        When the layout cannot be extracted.
    """
    rc = Path(rc_path) if rc_path is not None else cell.netlist(root, "rc", kit.name)
    sch = cell.netlist(root, "sch", kit.name)
    plain = cell.netlist(root, "plain", kit.name)
    mag = cell.folder(root, kit.name) / f"{cell.name}.mag"
    return RcVerdict(check_rc_netlist(cell.name, rc, sch), check_layout(kit, cell.name, rc, plain, mag))


def require_rc_matches(kit: Kit, cell: Cell, root: Path, rc_path: Path | None = None) -> RcVerdict:
    """:func:`check_cell_rc`, raising on any difference (the guard before simulating the RC netlist).

    Raises
    ------
    RcMismatchError
        One line naming the RC netlist and its first difference (with the schematic first, then with
        the layout), and how many more there are.
    RcNetlistError, ToolError
        As :func:`check_cell_rc`.
    """
    res = check_cell_rc(kit, cell, root, rc_path)
    if res.ok:
        return res
    more = len(res.mismatches) - 1
    tail = f" ({more} more; 'benchwire lvs' lists them)" if more else ""
    rc = res.schematic.rc_path
    if res.schematic.mismatches:
        raise RcMismatchError(f"{rc}: .subckt {cell.name} differs from the schematic {res.schematic.sch_path.name}: "
                              f"{res.schematic.mismatches[0]}{tail}")
    raise RcMismatchError(f"{rc}: .subckt {cell.name} differs from {REFERENCE} "
                          f"({res.layout.mag.name}): {res.layout.mismatches[0]}{tail}")
