"""The RC netlist against the schematic: same ports and devices (no tool run).

* ports: the names, as a set (case-folded, as ngspice reads them). The order
  is not checked: every deck binds the cell by name through the netlist's own
  port list (``subckt_ports`` in characterize/tasks.py and pincap.py, ring and
  path decks), so a reordered port list simulates the same circuit;
* devices (``X`` and ``M`` lines): type (element letter and subcircuit/model
  name), ``w``, ``l``, ``nf``, ``m`` (``nf`` and ``m`` 1 when absent) and any
  other parameter, within a relative tolerance of :data:`REL_TOL`, except the
  diffusion parameters that only extraction knows (:data:`LAYOUT_PARAMS`,
  compared with the fresh extraction instead); lengths are compared as
  written, in the netlists' own unit (um under the kit's ``.option
  scale=1e-6``, the same in both files);
* connectivity: gate, bulk and the drain/source pair (unordered: extraction
  may swap them) of a four-terminal device, the ordered pins of any other;
  port nets by name, internal nets (``n1`` in the schematic, ``a_119_47#`` in
  the extraction) through a bijection found by backtracking. Parallel devices
  stay separate devices on both sides (no merging).

Capacitor (``C``) lines are left to the layout comparison; any other element
(a resistor, an extra subcircuit, a ``M`` where the schematic has ``X``) and
any line outside the cell's ``.subckt`` is a mismatch.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import linear_sum_assignment

from ..spice.models import spice_number
from .subckt import Device, RcNetlistError, Subckt, read_subckt

#: Relative tolerance on every compared device parameter (W, L, nf, m, ...).
REL_TOL = 1e-6
#: Parameters derived from the drawn diffusion, known to extraction only: not compared with the schematic
#: (:mod:`.layoutref` compares them with a fresh extraction).
LAYOUT_PARAMS = frozenset({"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"})
#: Parameters compared on every device, with their value when absent (None: must be given).
CORE_PARAMS = {"w": None, "l": None, "nf": 1.0, "m": 1.0}
#: Most internal-net pairings tried when describing a mismatch device by device.
MAX_NET_MAPS = 40320

#: Cost of leaving a device unpaired, and of a type difference, when pairing devices to describe them.
_UNPAIRED = 3
_TYPE_COST = 3


@dataclass(frozen=True)
class RcCheck:
    """Verdict of one RC netlist against its schematic.

    Attributes
    ----------
    cell : str
        Cell (subcircuit) compared.
    rc_path, sch_path : Path
        The RC netlist and the schematic.
    ports : int
        Ports of the schematic.
    devices : int
        Devices of the schematic.
    parasitics : int
        Capacitor lines of the RC netlist (compared with the layout, not here).
    mismatches : tuple of str
        One readable line per difference; empty when the netlists agree.
    """

    cell: str
    rc_path: Path
    sch_path: Path
    ports: int
    devices: int
    parasitics: int
    mismatches: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.mismatches


def _compared_keys(a: Device, b: Device) -> list[str]:
    """Parameter keys compared between two devices: the core ones, then any other either gives."""
    extra = sorted({k for k, _ in a.params + b.params} - LAYOUT_PARAMS - set(CORE_PARAMS))
    return list(CORE_PARAMS) + extra


def _value(d: Device, key: str) -> float | None:
    raw = d.raw(key)
    return spice_number(raw) if raw is not None else CORE_PARAMS.get(key)


def _shown(d: Device, key: str) -> str:
    raw = d.raw(key)
    if raw is not None:
        return f"{key}={raw}"
    default = CORE_PARAMS.get(key)
    return f"{key}={default:g}" if default is not None else f"no {key}"


def _same(x: float | None, y: float | None) -> bool:
    if x is None or y is None:
        return x is y
    return math.isclose(x, y, rel_tol=REL_TOL, abs_tol=0.0)


def _param_diffs(a: Device, b: Device) -> list[str]:
    return [k for k in _compared_keys(a, b) if not _same(_value(a, k), _value(b, k))]


def _pins(d: Device, net) -> tuple:
    """Connectivity of ``d`` with nets renamed by ``net``: (gate, bulk, sorted drain/source) for four pins."""
    n = [net(x) for x in d.nodes]
    if len(n) == 4:
        return n[1], n[3], tuple(sorted(n[0:3:2]))
    return tuple(n)


def _pin_diffs(a: Device, b: Device, rc_net) -> list[tuple[str, int]]:
    """(field, weight) of the connectivity differences between schematic ``a`` and RC ``b``."""
    pa, pb = _pins(a, str.lower), _pins(b, rc_net)
    if len(a.nodes) != len(b.nodes):
        return [("pins", max(len(a.nodes), len(b.nodes)))]
    if len(a.nodes) != 4:
        return [("pins", sum(x != y for x, y in zip(pa, pb)))] if pa != pb else []
    out = [(f, 1) for f, x, y in (("gate", pa[0], pb[0]), ("bulk", pa[1], pb[1])) if x != y]
    left = list(pb[2])
    for x in pa[2]:
        if x in left:
            left.remove(x)
    if left:
        out.append(("drain/source", len(left)))
    return out


def _cost(a: Device, b: Device, rc_net) -> int:
    """How different schematic device ``a`` and RC device ``b`` are (0: the same)."""
    return (_TYPE_COST * (a.kind != b.kind) + len(_param_diffs(a, b))
            + sum(w for _, w in _pin_diffs(a, b, rc_net)))


def check_rc_netlist(cell_name: str, rc_path: Path, sch_path: Path) -> RcCheck:
    """Compare the ``.subckt`` of a cell's RC netlist with its schematic (see the module notes).

    Parameters
    ----------
    cell_name : str
        Subcircuit compared in both files.
    rc_path : Path
        Extracted netlist with parasitic capacitors (``<cell>.rc.spice``).
    sch_path : Path
        Schematic netlist (``<cell>.sch.spice``), the reference.

    Returns
    -------
    RcCheck
        ``ok`` when ports and devices agree; otherwise one line per difference.

    Raises
    ------
    RcNetlistError
        Naming the file when either netlist is unreadable or malformed, or the
        schematic holds an element other than a device.
    """
    rc, sch = read_subckt(rc_path, cell_name), read_subckt(sch_path, cell_name)
    if sch.others:
        raise RcNetlistError(f"{sch.path}: .subckt {cell_name}: {sch.others[0]!r} is not a device line")
    where = Path(rc_path).name
    out = [f"{ln!r} outside .subckt {cell_name} in {where}" for ln in rc.outside]
    out += _port_mismatches(rc, sch, where)
    out += [f"{ln!r} in {where}: only devices and parasitic capacitors belong in the RC netlist"
            for ln in rc.others]
    out += _device_mismatches(rc, sch, where)
    return RcCheck(cell_name, Path(rc_path), Path(sch_path), len(sch.ports), len(sch.devices), rc.parasitics,
                   tuple(out))


def _port_mismatches(rc: Subckt, sch: Subckt, where: str) -> list[str]:
    have = {p.lower() for p in rc.ports}
    want = {p.lower() for p in sch.ports}
    out = [f"port {p} of the schematic is not on the .subckt {rc.cell} line of {where}"
           for p in sch.ports if p.lower() not in have]
    out += [f"port {p} on the .subckt {rc.cell} line of {where} is not a schematic port"
            for p in rc.ports if p.lower() not in want]
    dup = sorted({p for p in rc.ports if [q.lower() for q in rc.ports].count(p.lower()) > 1})
    out += [f"port {p} appears more than once on the .subckt {rc.cell} line of {where}" for p in dup]
    return out


def _nets(sub: Subckt, fixed: set[str]) -> list[str]:
    """Internal (non-port) nets of the devices of ``sub``, case-folded, in order of appearance."""
    return list(dict.fromkeys(n.lower() for d in sub.devices for n in d.nodes if n.lower() not in fixed))


def _isomorphic(rc: Subckt, sch: Subckt, fixed: set[str]) -> bool:
    """Whether some pairing of devices and internal nets makes every pair the same (backtracking)."""
    if len(rc.devices) != len(sch.devices):
        return False
    # schematic devices with the most port connections first: fewest candidates early
    order = sorted(sch.devices, key=lambda d: -sum(n.lower() in fixed for n in d.nodes))
    cands = [[b for b in rc.devices if b.kind == a.kind and len(b.nodes) == len(a.nodes) and not _param_diffs(a, b)]
             for a in order]
    used: set[int] = set()
    fwd: dict[str, str] = {}   # RC internal net -> schematic internal net
    back: dict[str, str] = {}

    def bind(pairs) -> list[str] | None:
        """Extend the net map by (RC net, schematic net) pairs; the RC nets newly bound, or None."""
        new = []
        for r, s in pairs:
            r, s = r.lower(), s.lower()
            if (r in fixed) or (s in fixed):
                if r != s:
                    break
            elif r in fwd or s in back:
                if fwd.get(r) != s:
                    break
            else:
                fwd[r], back[s] = s, r
                new.append(r)
        else:
            return new
        for r in new:
            del back[fwd.pop(r)]
        return None

    def step(i: int) -> bool:
        if i == len(order):
            return True
        a = order[i]
        for b in cands[i]:
            if id(b) in used:
                continue
            ways = [list(zip(b.nodes, a.nodes))]
            if len(a.nodes) == 4:
                ways.append(list(zip(b.nodes, (a.nodes[2], a.nodes[1], a.nodes[0], a.nodes[3]))))
            for pairs in ways:
                new = bind(pairs)
                if new is None:
                    continue
                used.add(id(b))
                if step(i + 1):
                    return True
                used.discard(id(b))
                for r in new:
                    del back[fwd.pop(r)]
        return False

    return step(0)


def _net_maps(rc_int: list[str], sch_int: list[str]):
    """Every largest one-to-one pairing of RC internal nets with schematic ones (RC -> schematic)."""
    if len(rc_int) <= len(sch_int):
        for perm in itertools.permutations(sch_int, len(rc_int)):
            yield dict(zip(rc_int, perm))
    else:
        for perm in itertools.permutations(rc_int, len(sch_int)):
            yield dict(zip(perm, sch_int))


def _best_pairing(rc: Subckt, sch: Subckt, fixed: set[str]):
    """Device pairs (schematic index, RC index) and net map of least total difference."""
    rc_int, sch_int = _nets(rc, fixed), _nets(sch, fixed)
    ns, nr = len(sch.devices), len(rc.devices)
    maps = _net_maps(rc_int, sch_int)
    if math.perm(max(len(rc_int), len(sch_int)), min(len(rc_int), len(sch_int))) > MAX_NET_MAPS:
        maps = iter([{}])  # too many to try: internal nets compared by name
    big = 10 ** 6
    best = None
    for fmap in maps:
        def rc_net(n: str, fmap=fmap) -> str:
            n = n.lower()
            return n if n in fixed else fmap.get(n, "\0" + n)
        cost = np.full((ns + nr, ns + nr), big, dtype=np.int64)
        for i, a in enumerate(sch.devices):
            for j, b in enumerate(rc.devices):
                cost[i, j] = _cost(a, b, rc_net)
            cost[i, nr + i] = _UNPAIRED
        for j in range(nr):
            cost[ns + j, j] = _UNPAIRED
        cost[ns:, nr:] = 0
        rows, cols = linear_sum_assignment(cost)
        total = int(cost[rows, cols].sum())
        if best is None or total < best[0]:
            pairs = [(i, j) for i, j in zip(rows, cols) if i < ns and j < nr and cost[i, j] < 2 * _UNPAIRED]
            best = (total, pairs, fmap)
    return best[1], best[2]


def _describe(d: Device, show) -> str:
    """``XMP sky130_fd_pr__pfet_01v8_hvt (d/s=Y,VPWR gate=A bulk=VPB w=1.0 l=0.15)``."""
    if len(d.nodes) == 4:
        conn = f"d/s={show(d.nodes[0])},{show(d.nodes[2])} gate={show(d.nodes[1])} bulk={show(d.nodes[3])}"
    else:
        conn = "pins=" + ",".join(show(n) for n in d.nodes)
    params = " ".join(_shown(d, k) for k in CORE_PARAMS)
    return f"{d.name} {d.model} ({conn} {params})"


def _device_mismatches(rc: Subckt, sch: Subckt, where: str) -> list[str]:
    fixed = {p.lower() for p in rc.ports + sch.ports}
    if _isomorphic(rc, sch, fixed):
        return []
    pairs, fmap = _best_pairing(rc, sch, fixed)
    sch_name = {n.lower(): n for d in sch.devices for n in d.nodes}

    def rc_net(n: str) -> str:
        n = n.lower()
        return n if n in fixed else fmap.get(n, "\0" + n)

    def show_rc(n: str) -> str:
        m = fmap.get(n.lower())
        return f"{n} (={sch_name[m]})" if m is not None else n

    out = []
    for i, j in pairs:
        a, b = sch.devices[i], rc.devices[j]
        mine, theirs = [], []
        if a.kind[0] != b.kind[0]:
            mine.append(f"as an {b.name[0].upper()} element")
            theirs.append(f"an {a.name[0].upper()} element")
        if a.kind[1] != b.kind[1]:
            theirs.append(a.model)
        for k in _param_diffs(a, b):
            mine.append(_shown(b, k))
            theirs.append(_shown(a, k))
        for field, _ in _pin_diffs(a, b, rc_net):
            if field == "gate":
                mine.append(f"gate={show_rc(b.nodes[1])}")
                theirs.append(f"gate={a.nodes[1]}")
            elif field == "bulk":
                mine.append(f"bulk={show_rc(b.nodes[3])}")
                theirs.append(f"bulk={a.nodes[3]}")
            elif field == "drain/source":
                mine.append(f"d/s={show_rc(b.nodes[0])},{show_rc(b.nodes[2])}")
                theirs.append(f"d/s={a.nodes[0]},{a.nodes[2]}")
            else:
                mine.append("pins=" + ",".join(show_rc(n) for n in b.nodes))
                theirs.append("pins=" + ",".join(a.nodes))
        if theirs:
            out.append(" ".join([b.name, b.model, *mine]) + f" in {where}, schematic {a.name} has {' '.join(theirs)}")
    paired_s = {i for i, _ in pairs}
    paired_r = {j for _, j in pairs}
    out += [f"schematic device {_describe(a, str)} has no counterpart in {where}"
            for i, a in enumerate(sch.devices) if i not in paired_s]
    out += [f"{_describe(b, show_rc)} in {where} is not in the schematic"
            for j, b in enumerate(rc.devices) if j not in paired_r]
    if not out:  # the best pairing found no difference, but no exact pairing exists (net map cut short)
        out.append(f"devices of {where} cannot be paired one to one with the schematic's "
                   f"({len(rc.devices)} vs {len(sch.devices)}; internal nets too many to pair)")
    return out
