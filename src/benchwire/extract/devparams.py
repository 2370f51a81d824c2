"""The layout-dependent parameters (:mod:`.lod`) written on Magic's extracted device lines.

Each drawn gate is tied to Magic's own device by position: the ``.ext`` file
gives every device's model, a point of its gate, its ``w``/``l``, gate, bulk and
the two diffusion terminals with their area and perimeter. Which terminal lies
on which side of the gate is asked of Magic (``getnode`` on a unit square of
each side's diffusion, :func:`probe_list`). A netlist device line is then the
``.ext`` device with the same model, gate, bulk, drain/source nets, ``w``, ``l``
and ``as``/``ad``/``ps``/``pd``; devices alike in all of these are parallel and
interchangeable, and are paired in a fixed order.

Every device line gets ``nrd nrs sa sb`` appended, in the kit subcircuit's
parameter names and order, ``sa``/``nrs`` for the side of the net written as
source; values in um (``sa``, ``sb``) and squares (``nrd``, ``nrs``), rounded to
4 decimals, so that a netlist is the same byte for byte run to run.
"""
from __future__ import annotations

import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..fsutil import read_text
from ..spice.models import spice_number
from .lod import Gate, Side

#: Parameters appended to every device line, in the kit subcircuit's order.
LOD_KEYS = ("nrd", "nrs", "sa", "sb")
#: Decimals written (um for sa/sb, squares for nrd/nrs).
DECIMALS = 4


@dataclass(frozen=True)
class ExtDevice:
    """A device line of a Magic ``.ext`` file (lengths in the layout's units).

    ``terms`` holds (node, area, perimeter) of each diffusion terminal, in the
    order Magic wrote them.
    """

    model: str
    x: int
    y: int
    w: int
    l: int
    bulk: str
    gate: str
    terms: tuple[tuple[str, int, int], ...]


def fmt(value: float) -> str:
    """A parameter value as written: fixed 4 decimals, trailing zeros dropped."""
    text = f"{round(value, DECIMALS) + 0.0:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return text or "0"


def read_ext(path: Path) -> list[ExtDevice]:
    """The ``device msubckt`` lines of a flat Magic ``.ext`` file.

    Raises
    ------
    ToolError
        Naming the file for an unreadable device line, a device that is not a
        four-terminal subcircuit, or one without ``w`` and ``l``.
    """
    out = []
    for line in read_text(path, "Magic extraction", ToolError).splitlines():
        if not line.startswith("device "):
            continue
        try:
            tok = shlex.split(line)
            if tok[1] != "msubckt":
                raise ValueError(f"device kind {tok[1]}")
            model, (x, y) = tok[2], (int(tok[3]), int(tok[4]))
            i, params = 7, {}
            while "=" in tok[i]:
                key, value = tok[i].split("=", 1)
                params[key] = int(value)
                i += 1
            bulk, rest = tok[i], tok[i + 1:]
            triples = [rest[k:k + 3] for k in range(0, len(rest), 3)]
            if len(triples) != 3 or any(len(t) != 3 for t in triples):
                raise ValueError(f"{len(triples) - 1} diffusion terminals")
            terms = []
            for name, _, attr in triples[1:]:
                area, perim = (int(v) for v in attr.split(",")) if "," in attr else (0, 0)
                terms.append((name, area, perim))
            out.append(ExtDevice(model, x, y, params["w"], params["l"], bulk, triples[0][0], tuple(terms)))
        except (ValueError, IndexError, KeyError) as exc:
            raise ToolError(f"{path}: unreadable device line {line.strip()!r}: {exc}") from None
    return out


def probe_list(gates: list[Gate]) -> str:
    """The Tcl list of node probes: ``{index layer x0 y0 x1 y1}``, two per gate (lo side, then hi)."""
    items = []
    for k, g in enumerate(gates):
        for j, side in enumerate((g.lo, g.hi)):
            layer, x, y = side.probe
            items.append(f"{{{2 * k + j} {layer} {x} {y} {x + 1} {y + 1}}}")
    return " ".join(items)


def read_probes(path: Path, gates: list[Gate], source: str) -> list[tuple[str, str]]:
    """(lo node, hi node) of every gate from the file the probes wrote (``index node...`` lines).

    Raises
    ------
    ToolError
        Naming ``source`` when a probe found no node.
    """
    found: dict[int, str] = {}
    for line in read_text(path, "Magic node probes", ToolError).splitlines():
        tok = line.split()
        if tok and tok[0].isdigit() and len(tok) > 1:
            found[int(tok[0])] = tok[1]
    out = []
    for k, g in enumerate(gates):
        pair = (found.get(2 * k), found.get(2 * k + 1))
        if None in pair:
            raise ToolError(f"{source}: Magic names no node beside the gate at {g.box[:2]}")
        out.append(pair)  # type: ignore[arg-type]
    return out


@dataclass(frozen=True)
class _Placed:
    """An ``.ext`` device with its drawn gate and the gate side of each terminal node."""

    dev: ExtDevice
    gate: Gate
    side: dict


def place(devices: list[ExtDevice], gates: list[Gate], nodes: list[tuple[str, str]], source: str) -> list[_Placed]:
    """Tie each Magic device to the drawn gate holding its position, and its terminals to the gate's sides.

    Raises
    ------
    ToolError
        Naming ``source`` when a device lies on no drawn gate (or on one taken),
        its w/l differ from the gate's, a gate has no device, or the side nodes
        are not the device's terminals.
    """
    placed, taken = [], set()
    for d in devices:
        hits = [k for k, g in enumerate(gates) if g.contains(d.x, d.y)]
        if len(hits) != 1 or hits[0] in taken:
            raise ToolError(f"{source}: Magic's {d.model} at ({d.x}, {d.y}) matches no single drawn gate")
        k = hits[0]
        g = gates[k]
        if (d.w, d.l) != (g.width, g.length):
            raise ToolError(f"{source}: Magic's {d.model} at ({d.x}, {d.y}) is w={d.w} l={d.l}, "
                            f"the drawn gate w={g.width} l={g.length}")
        taken.add(k)
        lo, hi = nodes[k]
        (t1, *_), (t2, *_) = d.terms
        if (lo, hi) == (t1, t2) or t1 == t2:
            side = {t1: g.lo, t2: g.hi} if t1 != t2 else {t1: g.lo}
        elif (lo, hi) == (t2, t1):
            side = {t1: g.hi, t2: g.lo}
        elif (lo in (t1, t2)) != (hi in (t1, t2)):
            # one side named by another alias of its node: the known side fixes the other
            known, pos = (lo, "lo") if lo in (t1, t2) else (hi, "hi")
            other = t2 if known == t1 else t1
            side = {known: getattr(g, pos), other: g.hi if pos == "lo" else g.lo}
        else:
            raise ToolError(f"{source}: Magic's {d.model} at ({d.x}, {d.y}) connects {t1} and {t2}, "
                            f"but names {lo} and {hi} beside its gate")
        placed.append(_Placed(d, g, side))
    missing = [g.box[:2] for k, g in enumerate(gates) if k not in taken]
    if missing:
        raise ToolError(f"{source}: drawn gate at {missing[0]} has no device in Magic's extraction")
    return placed


_PARAM_RE = re.compile(r"([A-Za-z_]\w*)=(\S+)")


def _fits(line_params: dict, p: _Placed, src: str, drn: str, unit: float) -> bool:
    """True when a device line's as/ps, ad/pd are those of ``p`` with source ``src``."""
    area = {t: (a, pr) for t, a, pr in p.dev.terms}
    want = {"as": area[src][0] * unit ** 2,
            "ps": area[src][1] * unit, "ad": area[drn][0] * unit ** 2, "pd": area[drn][1] * unit}
    for key, value in want.items():
        have = line_params.get(key)
        if have is not None and not math.isclose(spice_number(have), value, rel_tol=1e-3, abs_tol=1e-6):
            return False
    return True


def values(p: _Placed, src: str, drn: str, unit: float) -> dict[str, str]:
    """The written ``nrd nrs sa sb`` of a placed device whose source net is ``src``."""
    s: Side = p.side[src]
    d: Side = p.side[drn] if src != drn else (p.gate.hi if s is p.gate.lo else p.gate.lo)
    return {"nrd": fmt(d.squares), "nrs": fmt(s.squares), "sa": fmt(s.distance * unit), "sb": fmt(d.distance * unit)}


def annotate(text: str, cell: str, placed: list[_Placed], unit: float, source: str) -> str:
    """``text`` with ``nrd nrs sa sb`` appended to every device line of ``.subckt cell``.

    Raises
    ------
    ToolError
        Naming ``source`` when a device line matches no Magic device, a Magic
        device is left over, or a line already carries one of the parameters.
    """
    lines = text.splitlines(keepends=True)
    free = list(placed)
    inside = False
    ends = _logical_ends(lines)
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok or line.startswith("+"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            continue
        if key == ".ends" or not inside or not key.startswith("x"):
            continue
        full = " ".join(x.lstrip("+").strip() for x in lines[i:ends[i] + 1]).split()
        bare = [t for t in full if "=" not in t]
        params = dict(_PARAM_RE.findall(" ".join(full)))
        if len(bare) != 6 or set(LOD_KEYS) & set(params):
            raise ToolError(f"{source}: device line {line.strip()!r} is not a four-terminal device without "
                            f"{'/'.join(LOD_KEYS)}")
        name, drn, gate, src, bulk, model = bare
        try:
            w, l = spice_number(params["w"]), spice_number(params["l"])
        except (KeyError, ValueError):
            raise ToolError(f"{source}: device {name}: no numeric w and l") from None
        options = []
        for p in free:
            nets = {t for t, _, _ in p.dev.terms}
            if (p.dev.model, p.dev.gate, p.dev.bulk) != (model, gate, bulk) or nets != {drn, src}:
                continue
            if math.isclose(w, p.dev.w * unit, rel_tol=1e-6) and math.isclose(l, p.dev.l * unit, rel_tol=1e-6):
                # the device whose terminal areas are the line's first, then a fixed order
                options.append((not _fits(params, p, src, drn, unit), tuple(values(p, src, drn, unit).values()),
                                p.dev.x, p.dev.y, p))
        if not options:
            raise ToolError(f"{source}: netlist device {name} ({model}, gate {gate}) matches no drawn gate")
        chosen = min(options, key=lambda o: o[:4])[-1]
        free.remove(chosen)
        extra = " ".join(f"{k}={v}" for k, v in values(chosen, src, drn, unit).items())
        j = ends[i]
        body = lines[j].rstrip("\r\n")
        lines[j] = f"{body} {extra}" + lines[j][len(body):]
    if free:
        d = free[0].dev
        raise ToolError(f"{source}: Magic's {d.model} at ({d.x}, {d.y}) has no line in the netlist of {cell}")
    return "".join(lines)


def _logical_ends(lines: list[str]) -> dict[int, int]:
    """Index of the last physical line (``+`` continuations) of the logical line starting at each index."""
    ends: dict[int, int] = {}
    start = None
    for i, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            ends[start] = i
        else:
            start = i
            ends[i] = i
    return ends
