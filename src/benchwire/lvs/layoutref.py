"""The plain and RC netlists of a cell against a fresh Magic extraction of its layout.

The RC netlist is what every ngspice deck simulates and the plain one what
netgen compared with the schematic; both must be what the layout extracts to
now. :func:`check_layout` extracts the ``.mag`` afresh
(:func:`benchwire.extract.magic_extract.extract`, in a temporary folder) and
compares, with :mod:`.capcheck`:

* the RC netlist with the fresh RC netlist: each net's total capacitance and
  each net pair's, and every device with every parameter;
* the plain netlist with the fresh plain one: the same (it carries no capacitor);
* the plain netlist's devices with the RC netlist's, so the devices LVS passed
  are the ones simulated.

Magic is deterministic (the capacitors are written canonically by
``canonical_caps``), so the tolerances are the printing resolution
(:data:`.capcheck.CAP_TOL`, :data:`.capcheck.PARAM_REL_TOL`). A layout is
extracted once per process (some 0.5 s a cell): the result is kept in memory
by the SHA-256 of the ``.mag`` and the kit's Magic setup.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..extract.magic_extract import extract
from ..kit import Kit
from ..layout.tool import run_folder
from .capcheck import CAP_TOL, PARAM_REL_TOL, compare_caps, compare_devices
from .subckt import Subckt, read_subckt

#: What the netlists are compared with.
REFERENCE = "a fresh Magic extraction of the layout"
#: What the comparison covers, for stage lines and reports.
COMPARED = (f"{REFERENCE}: total C of each net and C of each net pair within "
            f"\u00b1{CAP_TOL * 1e18:g} aF, every device parameter within {PARAM_REL_TOL:g} relative; "
            f"the plain netlist's devices the same")

#: (kit's Magic setup, SHA-256 of the .mag) -> (plain, RC) subcircuits of its fresh extraction.
_FRESH: dict[tuple[str, str], tuple[Subckt, Subckt]] = {}


@dataclass(frozen=True)
class LayoutCheck:
    """Verdict of a cell's plain and RC netlists against a fresh extraction of its layout.

    Attributes
    ----------
    cell : str
        Subcircuit compared.
    mag, rc_path, plain_path : Path
        The layout and the two netlists.
    nets, pairs : int
        Nets and net pairs carrying capacitance in the fresh RC extraction.
    devices : int
        Devices of the fresh extraction.
    largest_net : tuple of (str, float) or None
        RC netlist's net with the largest |difference| of total capacitance, and that difference (F).
    mismatches : tuple of str
        One line per failure, each naming its file; empty when everything agrees.
    """

    cell: str
    mag: Path
    rc_path: Path
    plain_path: Path
    nets: int
    pairs: int
    devices: int
    largest_net: tuple[str, float] | None
    mismatches: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.mismatches

    def summary(self) -> str:
        """One phrase: what was compared, and the largest capacitance difference."""
        if self.largest_net is None:
            big = "no net in common"
        elif self.largest_net[1] == 0.0:
            big = "every net's total equal"
        else:
            big = f"largest net difference {self.largest_net[1] * 1e18:+.4f} aF on {self.largest_net[0]}"
        return (f"a fresh extraction of {self.mag.name}: total C of {self.nets} nets and C of {self.pairs} "
                f"net pairs within \u00b1{CAP_TOL * 1e18:g} aF ({big}), every parameter of {self.devices} "
                f"devices within {PARAM_REL_TOL:g} relative, the plain netlist's devices the same")


def fresh_extraction(kit: Kit, mag: Path) -> tuple[Subckt, Subckt]:
    """The plain and RC subcircuits Magic extracts from ``mag`` now (once per layout content and process).

    Raises
    ------
    ToolError
        Naming the layout when it is unreadable, Magic fails, or the file
        changes while it is extracted.
    """
    mag = Path(mag)
    digest = _digest(mag)
    key = (str(kit.magicrc), digest)
    if key not in _FRESH:
        with run_folder("rccheck") as folder:
            ex = extract(kit, mag, folder / "plain.spice", folder / "rc.spice")
            if _digest(mag) != digest:
                raise ToolError(f"{mag}: changed while it was extracted for the RC check")
            _FRESH[key] = (read_subckt(ex.plain, mag.stem), read_subckt(ex.rc, mag.stem))
    return _FRESH[key]


def _digest(mag: Path) -> str:
    try:
        return hashlib.sha256(mag.read_bytes()).hexdigest()
    except OSError as exc:
        raise ToolError(f"{mag}: cannot read layout: {exc.strerror or exc}") from None


def compare_with_layout(cell: str, rc: Subckt, plain: Subckt, fresh_rc: Subckt, fresh_plain: Subckt,
                        mag: Path) -> LayoutCheck:
    """Compare parsed netlists with a parsed fresh extraction (see the module notes); no tool run."""
    ref = f"the fresh extraction of {Path(mag).name}"
    caps = compare_caps(rc, fresh_rc, rc.path.name, ref)
    out = list(caps.mismatches)
    out += compare_devices(rc, fresh_rc, rc.path.name, ref)
    out += compare_caps(plain, fresh_plain, plain.path.name, ref).mismatches
    out += compare_devices(plain, fresh_plain, plain.path.name, ref)
    out += compare_devices(plain, rc, plain.path.name, rc.path.name)
    return LayoutCheck(cell, Path(mag), rc.path, plain.path, caps.nets, caps.pairs, len(fresh_rc.devices),
                       caps.largest_net, tuple(out))


def check_layout(kit: Kit, cell: str, rc_path: Path, plain_path: Path, mag: Path) -> LayoutCheck:
    """The plain and RC netlists of ``cell`` against a fresh extraction of ``mag``.

    Raises
    ------
    RcNetlistError
        Naming the file when a netlist is unreadable or malformed.
    ToolError
        When the layout cannot be extracted.
    """
    fresh_plain, fresh_rc = fresh_extraction(kit, mag)
    return compare_with_layout(cell, read_subckt(rc_path, cell), read_subckt(plain_path, cell),
                               fresh_rc, fresh_plain, mag)
