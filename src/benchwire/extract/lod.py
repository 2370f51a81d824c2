"""Layout-dependent device parameters from the drawn rectangles: BSIM4's SA/SB and the S/D squares.

The kit's FET subcircuits pass ``sa sb sd nf nrd nrs`` to BSIM4; Magic's
extraction writes ``w l as ad ps pd`` only, so without this module every
extracted device runs with ``sa = sb = 0`` (the length-of-diffusion stress
term off) and ``nrd = nrs = 0.14/w`` (the subcircuit default).

Definitions, per transistor (one Magic device: one gate rectangle, ``nf = 1``):

* ``sa``, ``sb`` (um): distance from each gate edge to the end of the
  diffusion along the channel, walking through the other gates of the same
  diffusion strip (a stack's shared diffusion and a neighbouring finger are part
  of the strip; a butted tap continues it). Where the diffusion end is not the
  same all along the gate, BSIM4's effective form over the strips ``i`` of
  width ``w_i`` along the gate (BSIM4 manual, stress effect, irregular
  diffusion): ``1/(SA + L/2) = sum_i (w_i/W) / (SA_i + L/2)``.
  ``sa`` is the side of the terminal the netlist writes as source, ``sb`` the
  drain side; BSIM4's stress term is symmetric in SA and SB, so only the pair
  matters electrically.
* ``sd`` is not written. BSIM4 uses SD only for ``nf > 1`` (the spacing
  between the fingers of one multi-finger instance); Magic extracts every
  finger as its own device (``nf = 1``), whose SA/SB already walk through the
  neighbouring fingers. Measured: ``sd = 0.5`` on an ``nf = 1`` device changes
  its current by 0.000 %.
* ``nrd``, ``nrs`` (squares): distance along the channel from the gate edge to
  the centre of the nearest diffusion contact on that side (of the contacts
  facing the gate, if any do), divided by W; for a diffusion with no contact (a
  stack's internal node) half the distance to the next gate. The subcircuit
  default ``0.14/w`` is this same measure for a contact centre 0.14 um from the
  gate (a 0.17 um licon at 0.055 um from the gate: an inference, the model file
  gives no reason). The models use them: ``rdsmod = 0`` with ``rsh`` given
  (``89.1/w + 443.5`` ohm/sq for nfet_01v8, ``361/w + 1489`` for
  pfet_01v8_hvt, w in um), so each side carries ``rsh * nrs`` ohm outside the
  channel; ``nrd = nrs = 0`` raises bw_inv_1's on-currents by 5.7 % (n) and
  7.0 % (p).

Units: lengths are written in um, like ``w`` and ``l``. Measured with ngspice
45: the kit's ``.option scale=1e-6`` applies to ``sa``/``sb`` passed through the
subcircuit parameters (``sa = sb = 0.26`` moves the hvt pfet's on-current by
+16.0 % and the nfet's by -6.0 %; ``0.26e-6`` gives +91 % / -29 %, i.e. 0.26 pm).
BSIM4 switches the stress term off unless both ``sa > 0`` and ``sb > 0``.

Everything here is a pure function of rectangles in a ``.mag`` file's own
integer units; :mod:`.devparams` ties the result to Magic's extracted devices.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..fsutil import read_text

#: Magic's lambda (um) per technology: a ``.mag`` unit is lambda * n / d for ``magscale n d``.
LAMBDA_UM = {"sky130A": 0.01}

#: Magic's transistor (gate) layers, by their canonical names as a ``.mag`` writes them.
GATE_LAYERS = frozenset({
    "nmos", "scnmos", "npd", "npass", "pmos", "scpmos", "scpmoshvt", "ppu", "nnmos", "mvnmos", "mvpmos",
    "mvnnmos", "mvnmosesd", "mvpmosesd", "pmoslvt", "pmosmvt", "pmoshvt", "nmoslvt", "nsonos"})
#: Source/drain diffusion without a contact.
DIFF_LAYERS = frozenset({"ndiff", "pdiff", "mvndiff", "mvpdiff"})
#: Source/drain diffusion under a contact (Magic draws the contact as its own active type).
CONTACT_LAYERS = frozenset({"ndiffc", "pdiffc", "mvndiffc", "mvpdiffc"})
#: Taps: active area too, so a butted tap continues the diffusion strip for SA/SB.
TAP_LAYERS = frozenset({"psubdiff", "nsubdiff", "mvpsubdiff", "mvnsubdiff", "psubdiffcont", "nsubdiffcont",
                        "mvpsubdiffcont", "mvnsubdiffcont"})
SD_LAYERS = DIFF_LAYERS | CONTACT_LAYERS
ACTIVE_LAYERS = SD_LAYERS | TAP_LAYERS | GATE_LAYERS


@dataclass(frozen=True)
class Rect:
    """A rectangle of one layer, in a ``.mag`` file's integer units (x0 < x1, y0 < y1)."""

    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class Layout:
    """The rectangles of a flat ``.mag`` and the length of its unit (um)."""

    unit_um: float
    rects: tuple[Rect, ...]


@dataclass(frozen=True)
class Side:
    """One diffusion side of a gate.

    Attributes
    ----------
    distance : float
        Effective distance to the end of the diffusion (SA or SB), in layout units.
    squares : float
        Diffusion squares between the gate edge and the side's contact (nrs or nrd).
    probe : (str, int, int)
        Layer and lower-left corner of a one-unit square of this side's diffusion
        touching the gate edge: where Magic is asked for the side's node.
    """

    distance: float
    squares: float
    probe: tuple[str, int, int]


@dataclass(frozen=True)
class Gate:
    """A transistor's gate rectangle and its two diffusion sides.

    ``lo`` is the side at the lower coordinate along the channel (left for a
    channel along x, bottom for one along y), ``hi`` the other.
    """

    layer: str
    box: tuple[int, int, int, int]
    axis: str
    length: int
    width: int
    lo: Side
    hi: Side

    def contains(self, x: int, y: int) -> bool:
        """True when the unit square at (x, y) lies inside the gate."""
        x0, y0, x1, y1 = self.box
        return x0 <= x < x1 and y0 <= y < y1


_RECT_RE = re.compile(r"^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$")


def read_mag(path: Path) -> Layout:
    """The rectangles of a flat Magic layout (every layer; labels and properties aside).

    Raises
    ------
    ToolError
        Naming the file when it is unreadable, has subcells (``use``), a
        non-Manhattan shape on an active layer, no ``magscale`` or an unknown ``tech``.
    """
    path = Path(path)
    text = read_text(path, "Magic layout", ToolError)
    tech = re.search(r"^tech\s+(\S+)", text, re.M)
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    if not tech or tech.group(1) not in LAMBDA_UM or not scale:
        raise ToolError(f"{path}: no known tech and magscale line (diffusion geometry needs both)")
    unit = LAMBDA_UM[tech.group(1)] * int(scale.group(1)) / int(scale.group(2))
    rects: list[Rect] = []
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> \n")
        elif line.startswith("use "):
            raise ToolError(f"{path}: has subcells ({line.strip()}); diffusion geometry needs a flat layout")
        elif line.startswith("tri ") and layer in ACTIVE_LAYERS:
            raise ToolError(f"{path}: non-Manhattan {layer} ({line.strip()}); diffusion geometry needs rectangles")
        elif line.startswith("rect "):
            m = _RECT_RE.match(line)
            if not m or layer is None:
                raise ToolError(f"{path}: unreadable line {line.strip()!r}")
            x0, y0, x1, y1 = (int(g) for g in m.groups())
            rects.append(Rect(layer, x0, y0, x1, y1))
    return Layout(unit, tuple(rects))


def effective_distance(strips: list[tuple[float, float]], length: float) -> float:
    """BSIM4's effective SA (or SB) of strips (width, distance): 1/(SA + L/2) = sum (w_i/W)/(SA_i + L/2).

    Any consistent length unit; equal distances give that distance back.
    """
    width = sum(w for w, _ in strips)
    if width <= 0 or length <= 0:
        raise ValueError("strips need a positive total width and the gate a positive length")
    inv = sum((w / width) / (d + 0.5 * length) for w, d in strips)
    return 1.0 / inv - 0.5 * length


def _swap(r: Rect) -> Rect:
    return Rect(r.layer, r.y0, r.x0, r.y1, r.x1)


def _minus(r: Rect, cut: Rect) -> list[Rect]:
    """``r`` without the area of ``cut``: up to four rectangles."""
    if min(r.x1, cut.x1) <= max(r.x0, cut.x0) or min(r.y1, cut.y1) <= max(r.y0, cut.y0):
        return [r]
    out = []
    if r.y0 < cut.y0:
        out.append(Rect(r.layer, r.x0, r.y0, r.x1, cut.y0))
    if cut.y1 < r.y1:
        out.append(Rect(r.layer, r.x0, cut.y1, r.x1, r.y1))
    y0, y1 = max(r.y0, cut.y0), min(r.y1, cut.y1)
    if r.x0 < cut.x0:
        out.append(Rect(r.layer, r.x0, y0, cut.x0, y1))
    if cut.x1 < r.x1:
        out.append(Rect(r.layer, cut.x1, y0, r.x1, y1))
    return out


def _source_drain(rects: list[Rect], gates: list[Rect]) -> list[Rect]:
    """The diffusion and contact rectangles with the gates cut out (a ``.mag`` has none under a gate)."""
    out = [r for r in rects if r.layer in SD_LAYERS]
    for g in gates:
        out = [piece for r in out for piece in _minus(r, g)]
    return out


def _touch(a: Rect, b: Rect) -> bool:
    """True when two rectangles overlap or share an edge of positive length."""
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return (ox >= 0 and oy > 0) or (ox > 0 and oy >= 0)


def _components(rects: list[Rect]) -> list[int]:
    """Connected-component index of every rectangle (touching rectangles connect)."""
    parent = list(range(len(rects)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    roots = [find(i) for i in range(len(rects))]
    order = {r: k for k, r in enumerate(dict.fromkeys(roots))}
    return [order[r] for r in roots]


def _gate_boxes(rects: list[Rect], source: str) -> list[Rect]:
    """One rectangle per transistor: the gate tiles of a layer merged, each group a rectangle."""
    tiles = sorted((r for r in rects if r.layer in GATE_LAYERS), key=lambda r: (r.layer, r.x0, r.y0))
    comp = _components(tiles)
    out = []
    for k in sorted(set(comp)):
        group = [t for t, c in zip(tiles, comp) if c == k]
        if len({t.layer for t in group}) != 1:
            raise ToolError(f"{source}: gate at ({group[0].x0}, {group[0].y0}) mixes transistor layers")
        box = Rect(group[0].layer, min(t.x0 for t in group), min(t.y0 for t in group),
                   max(t.x1 for t in group), max(t.y1 for t in group))
        if sum((t.x1 - t.x0) * (t.y1 - t.y0) for t in group) != (box.x1 - box.x0) * (box.y1 - box.y0):
            raise ToolError(f"{source}: gate at ({box.x0}, {box.y0}) is not a rectangle")
        out.append(box)
    return sorted(out, key=lambda r: (r.y0, r.x0))


def _beside(g: Rect, sd: list[Rect], side: str) -> list[int]:
    """Indices of S/D rectangles touching the gate's left (``lo``) or right (``hi``) edge (channel along x)."""
    edge = g.x0 if side == "lo" else g.x1
    return [i for i, r in enumerate(sd)
            if (r.x1 if side == "lo" else r.x0) == edge and min(r.y1, g.y1) > max(r.y0, g.y0)]


def _axis(g: Rect, sd: list[Rect], source: str) -> str:
    """Channel direction of a gate: the axis along which diffusion lies on both sides."""
    along_x = bool(_beside(g, sd, "lo")) and bool(_beside(g, sd, "hi"))
    flipped = [_swap(r) for r in sd]
    along_y = bool(_beside(_swap(g), flipped, "lo")) and bool(_beside(_swap(g), flipped, "hi"))
    if along_x == along_y:
        raise ToolError(f"{source}: gate at ({g.x0}, {g.y0}) needs diffusion on one pair of opposite sides")
    return "x" if along_x else "y"


def _strips(g: Rect, active: list[Rect]) -> list[tuple[int, int, int]]:
    """(width, lo distance, hi distance) of each strip along the gate, walking through the active area."""
    cuts = sorted({g.y0, g.y1} | {y for r in active for y in (r.y0, r.y1) if g.y0 < y < g.y1})
    out = []
    for a, b in zip(cuts, cuts[1:]):
        spans = sorted((r.x0, r.x1) for r in active if 2 * r.y0 < a + b < 2 * r.y1)
        merged: list[list[int]] = []
        for x0, x1 in spans:
            if merged and x0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        run = next(m for m in merged if m[0] <= g.x0 and g.x1 <= m[1])
        out.append((b - a, g.x0 - run[0], run[1] - g.x1))
    return out


def find_gates(layout: Layout, source: str) -> list[Gate]:
    """Every transistor of a flat layout with its SA/SB, S/D squares and node probes.

    Parameters
    ----------
    layout : Layout
        Rectangles (see :func:`read_mag`).
    source : str
        The layout file, named in every error.

    Raises
    ------
    ToolError
        Naming ``source`` for a gate that is not a rectangle, without diffusion on
        two opposite sides, with two separate diffusions on one side, or with a
        side that has neither a contact nor another gate.
    """
    frames = {"x": list(layout.rects), "y": [_swap(r) for r in layout.rects]}
    boxes = _gate_boxes(frames["x"], source)
    sd = {a: _source_drain(frames[a], [_swap(g) for g in boxes] if a == "y" else boxes) for a in frames}
    comp = {a: _components(sd[a]) for a in frames}
    # each gate in the frame where its channel runs along x: (drawn box, axis, box in that frame)
    raw = []
    for g in boxes:
        axis = _axis(g, sd["x"], source)
        raw.append((g, axis, _swap(g) if axis == "y" else g))
    # the S/D region (connected diffusion and contacts, gates excluded) on each side, and a rectangle of it
    sides = []
    for g, axis, tg in raw:
        mine = {}
        for s in ("lo", "hi"):
            near = _beside(tg, sd[axis], s)
            ids = {comp[axis][i] for i in near}
            if len(ids) != 1:
                raise ToolError(f"{source}: gate at ({g.x0}, {g.y0}): {len(ids)} separate diffusions on one side")
            mine[s] = (ids.pop(), min(near, key=lambda i: (sd[axis][i].y0, sd[axis][i].x0)))
        sides.append(mine)
    out = []
    for k, (g, axis, tg) in enumerate(raw):
        strips = _strips(tg, [r for r in frames[axis] if r.layer in ACTIVE_LAYERS])
        length, width = tg.x1 - tg.x0, tg.y1 - tg.y0
        made = {}
        for s, pick in (("lo", 1), ("hi", 2)):
            region, first = sides[k][s]
            dist = effective_distance([(st[0], float(st[pick])) for st in strips], length)
            d = _contact_distance(tg, s, [r for r, c in zip(sd[axis], comp[axis]) if c == region])
            if d is None:
                d = _half_gap(k, s, raw, sides, region)
            if d is None:
                raise ToolError(f"{source}: gate at ({g.x0}, {g.y0}): diffusion on one side has "
                                "no contact and no other gate")
            r = sd[axis][first]
            px, py = (tg.x0 - 1 if s == "lo" else tg.x1), max(r.y0, tg.y0)
            probe = (r.layer, py, px) if axis == "y" else (r.layer, px, py)
            made[s] = Side(distance=dist, squares=d / width, probe=probe)
        out.append(Gate(g.layer, (g.x0, g.y0, g.x1, g.y1), axis, length, width, made["lo"], made["hi"]))
    return out


def _contact_distance(g: Rect, side: str, region: list[Rect]) -> float | None:
    """Along-channel distance from the gate edge to the nearest contact centre of a region, or None."""
    centre = {r: 0.5 * (r.x0 + r.x1) for r in region if r.layer in CONTACT_LAYERS}
    contacts = [r for r, c in centre.items() if (c < g.x0 if side == "lo" else c > g.x1)]
    facing = [r for r in contacts if min(r.y1, g.y1) > max(r.y0, g.y0)]
    use = facing or contacts
    if not use:
        return None
    return min(g.x0 - centre[r] if side == "lo" else centre[r] - g.x1 for r in use)


def _half_gap(k: int, side: str, raw, sides, region: int) -> float | None:
    """Half the along-channel gap to the nearest other gate sharing this side's diffusion, or None."""
    _, axis, tg = raw[k]
    gaps = []
    for j, (_, axis_j, tj) in enumerate(raw):
        if j == k or axis_j != axis:
            continue
        if side == "lo" and sides[j]["hi"][0] == region and tj.x1 <= tg.x0:
            gaps.append(tg.x0 - tj.x1)
        if side == "hi" and sides[j]["lo"][0] == region and tj.x0 >= tg.x1:
            gaps.append(tj.x0 - tg.x1)
    return 0.5 * min(gaps) if gaps else None
