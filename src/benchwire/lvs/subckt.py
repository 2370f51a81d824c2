"""One cell's ``.subckt`` read from a netlist: ports, device lines and capacitors, as the RC checks compare them.

Device lines (``X`` and ``M``) keep every ``name=value`` parameter as written;
capacitor lines (``C``) keep their two nets and their value in farad (Magic
writes ``C3 A VPWR 0.04709f``). Any other line inside the subcircuit is kept
as text, and so are the lines outside it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import BenchwireError
from ..fsutil import read_text
from ..spice.models import spice_number
from ..spice.netlist import logical_lines

#: Element letters read as devices.
DEVICE_KINDS = frozenset("xm")

_PARAM_RE = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")


class RcNetlistError(BenchwireError):
    """A netlist the RC check reads is unreadable or malformed; the message names the file."""


@dataclass(frozen=True)
class Device:
    """One device line of a subcircuit.

    Attributes
    ----------
    name : str
        Instance name (``X0``, ``XMP``).
    model : str
        Subcircuit or model name.
    nodes : tuple of str
        Nets in pin order, as written.
    params : tuple of (str, str)
        Parameters (lower-case key, value as written).
    line : str
        The logical line.
    """

    name: str
    model: str
    nodes: tuple[str, ...]
    params: tuple[tuple[str, str], ...]
    line: str

    @property
    def kind(self) -> tuple[str, str]:
        """Element letter and model name, case-folded: what must agree for the same device type."""
        return self.name[0].lower(), self.model.lower()

    def raw(self, key: str) -> str | None:
        return dict(self.params).get(key)


@dataclass(frozen=True)
class Cap:
    """One capacitor line: its name, its two nets as written, its value (F)."""

    name: str
    a: str
    b: str
    farad: float


@dataclass(frozen=True)
class Subckt:
    """The ``.subckt`` of one cell in a netlist file.

    Attributes
    ----------
    path : Path
        File read.
    cell : str
        Subcircuit name.
    ports : tuple of str
        Port names in order, as written.
    devices : tuple of Device
        ``X`` and ``M`` lines.
    caps : tuple of Cap
        ``C`` lines (parasitic capacitors of an extracted netlist).
    others : tuple of str
        Any other line inside the subcircuit (other element kinds, control lines).
    outside : tuple of str
        Lines of the file outside this subcircuit (other than ``.end``).
    """

    path: Path
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    caps: tuple[Cap, ...]
    others: tuple[str, ...]
    outside: tuple[str, ...]

    @property
    def parasitics(self) -> int:
        """Number of capacitor lines."""
        return len(self.caps)


def read_subckt(path: Path, cell: str) -> Subckt:
    """Parse ``.subckt cell`` of the netlist ``path``.

    Raises
    ------
    RcNetlistError
        Naming the file when it is unreadable or not text, has no (or two)
        ``.subckt cell``, no ``.ends`` after it, a device line with no model or
        a parameter that is not a number, or a capacitor line other than
        name, two nets and a value.
    """
    path = Path(path)
    lines = logical_lines(read_text(path, "netlist", RcNetlistError))
    starts = [i for i, ln in enumerate(lines)
              if ln.split()[0].lower() == ".subckt" and len(ln.split()) > 1 and ln.split()[1] == cell]
    if not starts:
        raise RcNetlistError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise RcNetlistError(f"{path}: .subckt {cell} defined {len(starts)} times")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise RcNetlistError(f"{path}: .subckt {cell} has no .ends")
    ports = tuple(t for t in lines[start].split()[2:] if "=" not in t)
    devices, others, caps = [], [], []
    for line in lines[start + 1:end]:
        letter = line[0].lower()
        if letter == "c":
            caps.append(_cap(line, path))
        elif letter in DEVICE_KINDS:
            devices.append(_device(line, path))
        else:
            others.append(line)
    outside = tuple(ln for ln in lines[:start] + lines[end + 1:] if ln.split()[0].lower() != ".end")
    return Subckt(path, cell, ports, tuple(devices), tuple(caps), tuple(others), outside)


def _device(line: str, path: Path) -> Device:
    """A device line: name, nets, model (the last bare token), parameters."""
    params = tuple((k.lower(), v) for k, v in _PARAM_RE.findall(line))
    bare = _PARAM_RE.sub(" ", line).split()
    if len(bare) < 3 or "=" in " ".join(bare):
        raise RcNetlistError(f"{path}: device line {line!r}: expected name, nets, model and key=value parameters")
    for key, value in params:
        try:
            spice_number(value)
        except ValueError:
            raise RcNetlistError(f"{path}: device {bare[0]}: {key}={value} is not a number") from None
    return Device(bare[0], bare[-1], tuple(bare[1:-1]), params, line)


def _cap(line: str, path: Path) -> Cap:
    """A capacitor line ``Cname net net value``."""
    tok = line.split()
    try:
        if len(tok) != 4:
            raise ValueError
        return Cap(tok[0], tok[1], tok[2], spice_number(tok[3]))
    except ValueError:
        raise RcNetlistError(f"{path}: capacitor line {line!r}: expected name, two nets and a value") from None
