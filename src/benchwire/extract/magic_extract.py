"""Magic extraction of a cell: ``<cell>.spice`` (plain) and ``<cell>.rc.spice`` (C only).

Resistance is deliberately not extracted. On bw_inv_1 Magic's ``extresist``
gave 160-380 ohm per net (almost all of it licon/mcon contact resistance),
against a channel resistance of several kilo-ohm, and its output needs
repairs before use: it drops the ``.subckt`` wrapper, counts the wire
capacitance a second time (once lumped, once on the new ``.tN`` nodes) and
invents well resistances on VPB and VNB. The RC netlist therefore carries
parasitic capacitance only; wire resistance belongs to the interconnect
decks, where it matters.

Every device line of both netlists also carries the layout-dependent
parameters Magic does not write (``nrd nrs sa sb``, measured from the drawn
diffusion: :mod:`.lod`, tied to Magic's devices by :mod:`.devparams`).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ToolError
from ..fsutil import read_text, write_atomic
from ..kit import Kit
from ..layout.tool import render, run_folder, run_magic, stage_mag, tcl_quote, template_text
from .devparams import annotate, place, probe_list, read_ext, read_probes
from .lod import find_gates, read_mag

RC_HEADER = ("* benchwire: parasitic capacitance only (coupling and to the substrate node); "
             "no wire resistance, see benchwire.extract.magic_extract\n")


@dataclass(frozen=True)
class Device:
    """One extracted transistor (lengths in um, as in the netlist).

    ``params`` holds every ``key=value`` of the line (keys lower-case, values as
    numbers in the netlist's own units: ``sa``/``sb`` in um, ``nrd``/``nrs`` in
    squares, ``as``/``ad`` in um^2).
    """

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    params: dict[str, float] = field(default_factory=dict, hash=False)


@dataclass(frozen=True)
class Netlist:
    """What a cell netlist holds.

    Attributes
    ----------
    cell : str
        Subcircuit name.
    ports : tuple of str
        Subcircuit ports, in order.
    devices : tuple of Device
        Transistors.
    caps : dict
        (net, net) sorted pair -> capacitance in farad (summed).
    """

    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    caps: dict[tuple[str, str], float]

    @property
    def total_cap(self) -> float:
        return sum(self.caps.values())


@dataclass(frozen=True)
class Extraction:
    """The two netlists written by :func:`extract`."""

    plain: Path
    rc: Path


_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE_RE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnum]?)[a-z]*$", re.I)


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix (``0.09f`` -> 9e-17)."""
    m = _VALUE_RE.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = m.group(2).lower()
    return float(m.group(1)) * (1e6 if suffix == "meg" else _SUFFIX[suffix])


def read_netlist(path: Path, cell: str) -> Netlist:
    """Parse the ``.subckt cell`` of a Magic-written netlist.

    Raises
    ------
    ToolError
        When the file has no such subcircuit or an unreadable element line.
    """
    path = Path(path)
    lines: list[str] = []
    for raw in read_text(path, "netlist", ToolError).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports: tuple[str, ...] | None = None
    devices: list[Device] = []
    caps: dict[tuple[str, str], float] = {}
    inside = False
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside, ports = True, tuple(tok[2:])
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        try:
            if key.startswith("x"):
                params = {k.lower(): spice_value(v) for k, v in (t.split("=", 1) for t in tok[6:] if "=" in t)}
                devices.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5],
                                      params["w"], params["l"], params))
            elif key.startswith("c"):
                pair = tuple(sorted((tok[1], tok[2])))
                caps[pair] = caps.get(pair, 0.0) + spice_value(tok[3])
            else:
                raise ToolError(f"{path}: unexpected element {tok[0]!r} in {cell}")
        except (KeyError, IndexError, ValueError) as exc:
            raise ToolError(f"{path}: unreadable line {line!r}: {exc}") from None
    if ports is None:
        raise ToolError(f"{path}: no .subckt {cell}")
    return Netlist(cell=cell, ports=ports, devices=tuple(devices), caps=caps)


def canonical_caps(text: str) -> str:
    """Order the capacitors of a Magic netlist canonically.

    ext2spice writes the parasitic capacitors in hash-table order, which
    changes from run to run (and so does the order of the two nodes of a
    capacitor). Each capacitor's nodes are sorted, the capacitors are sorted
    by node pair and renumbered ``C0, C1, ...`` at the end of their
    subcircuit; values are kept as Magic wrote them, and capacitors it wrote as
    exactly 0 are dropped.
    """
    out: list[str] = []
    caps: list[tuple[str, str, str]] = []
    for line in text.splitlines(keepends=True):
        tok = line.split()
        if tok and tok[0][0] in "Cc" and len(tok) == 4:
            if spice_value(tok[3]) == 0.0:
                continue  # written at cthresh 0 below Magic's print precision: no charge, dropped
            a, b = sorted(tok[1:3])
            caps.append((a, b, tok[3]))
            continue
        if tok and tok[0].lower() == ".ends" and caps:
            out += [f"C{i} {a} {b} {v}\n" for i, (a, b, v) in enumerate(sorted(caps))]
            caps = []
        out.append(line)
    if caps:
        raise ToolError("capacitors outside a subcircuit in a Magic netlist")
    return "".join(out)


def extract(kit: Kit, mag: Path, out_plain: Path, out_rc: Path) -> Extraction:
    """Extract a ``.mag`` with Magic into a plain and a C-only netlist.

    Parameters
    ----------
    kit : Kit
        Kit whose Magic technology extracts the devices (extract style
        ``ngspice()``: lengths in um, for the kit's ``.option scale=1e-6``).
    mag : Path
        Layout; its stem is the subcircuit name.
    out_plain, out_rc : Path
        Netlists to write (atomically): devices only, and devices plus every
        parasitic capacitor (``ext2spice cthresh 0``).

    Raises
    ------
    ToolError
        When Magic fails, a netlist lacks the cell's subcircuit or devices, or
        a drawn gate and Magic's devices cannot be matched one to one (naming
        the ``.mag``).
    """
    mag = Path(mag)
    with run_folder("extract") as folder:
        cell = stage_mag(mag, folder)
        layout = read_mag(mag)
        gates = find_gates(layout, str(mag))
        script = render(template_text("extract", "extract.tcl"), str(mag), cell=cell,
                        plain=tcl_quote("plain.spice"), rc=tcl_quote("rc.spice"),
                        nodes=tcl_quote("nodes.txt"), probes=probe_list(gates))
        run_magic(kit, script, folder, mag)
        placed = place(read_ext(folder / f"{cell}.ext"), gates, read_probes(folder / "nodes.txt", gates, str(mag)),
                       str(mag))
        texts = {}
        for kind in ("plain", "rc"):
            f = folder / f"{kind}.spice"
            if not f.is_file():
                raise ToolError(f"{mag}: magic wrote no {kind} netlist")
            net = read_netlist(f, cell)
            if not net.devices:
                raise ToolError(f"{mag}: {kind} netlist of {cell} has no devices")
            texts[kind] = annotate(canonical_caps(f.read_text()), cell, placed, layout.unit_um, str(mag))
    write_atomic(out_plain, texts["plain"])
    write_atomic(out_rc, RC_HEADER + texts["rc"])
    return Extraction(plain=Path(out_plain), rc=Path(out_rc))
