"""A netlist against a fresh extraction of its layout: capacitance per net and per capacitor, device parameters.

Pure functions on parsed subcircuits (:class:`benchwire.lvs.subckt.Subckt`);
the extraction itself is run by :mod:`benchwire.lvs.layoutref`.

* Capacitance: every capacitor is summed into its net pair (the two nets
  unordered), and into each net's total (a coupling capacitor counts on both
  of its nets). Each net total and each net pair must agree with the
  reference within :data:`CAP_TOL`; a net or a net pair carrying capacitance
  in one netlist and not in the other is a failure naming it.
* Devices, paired by instance name (Magic numbers them deterministically):
  the model, the nets in pin order, and every ``name=value`` parameter either
  netlist writes (``w l ad as pd ps`` today, and any other the extraction
  adds), each within :data:`PARAM_REL_TOL` of the reference's value. A
  parameter written on one side only, or a device on one side only, is a
  failure naming it.

Net names are compared case-folded (ngspice reads them so) and shown as the
reference writes them.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..spice.models import spice_number
from .subckt import Device, Subckt

#: Tolerance on a net's total capacitance and on a net pair's (F): half the last digit Magic prints
#: (it writes capacitors in fF with 5 decimals, 0.01 aF). Both netlists carry Magic's printed values,
#: so any printed digit changed fails, while floating-point summation (~1e-32 F) passes.
CAP_TOL = 0.005e-18
#: Relative tolerance on each device parameter, against the reference's value: below one unit in the
#: sixth significant digit of any number (Magic prints ``%g``, six digits), far above parsing noise.
PARAM_REL_TOL = 1e-6


@dataclass(frozen=True)
class CapComparison:
    """Capacitance of a netlist against a reference.

    Attributes
    ----------
    nets, pairs : int
        Nets and net pairs carrying capacitance in the reference.
    largest_net : tuple of (str, float) or None
        Net (as the reference writes it) with the largest |difference| of total
        capacitance among the nets both carry, and that signed difference (F).
    mismatches : tuple of str
        One line per failure.
    """

    nets: int
    pairs: int
    largest_net: tuple[str, float] | None
    mismatches: tuple[str, ...]


def pair_caps(sub: Subckt) -> dict[tuple[str, str], float]:
    """Capacitance per unordered net pair (case-folded, sorted), summed over the capacitor lines (F)."""
    out: dict[tuple[str, str], float] = {}
    for c in sub.caps:
        key = tuple(sorted((c.a.lower(), c.b.lower())))
        out[key] = out.get(key, 0.0) + c.farad
    return out


def net_caps(pairs: dict[tuple[str, str], float]) -> dict[str, float]:
    """Total capacitance of each net: every capacitor touching it, a coupling one on both nets (F).

    A capacitor whose two ends are the same net adds to that net once.
    """
    out: dict[str, float] = {}
    for (a, b), c in pairs.items():
        for n in {a, b}:
            out[n] = out.get(n, 0.0) + c
    return out


def _names(*subs: Subckt) -> dict[str, str]:
    """Case-folded net name -> name as written (the first netlist given wins)."""
    out: dict[str, str] = {}
    for sub in reversed(subs):
        out.update({n.lower(): n for c in sub.caps for n in (c.a, c.b)})
        out.update({n.lower(): n for d in sub.devices for n in d.nodes})
    return out


def _af(farad: float) -> str:
    return f"{farad * 1e18:.4f} aF"


def largest_difference(have: dict[str, float], want: dict[str, float]) -> tuple[str, float] | None:
    """The key both dicts hold with the largest |have - want|, and that signed difference; None when none is shared.

    Ties go to the key first in sorted order.
    """
    best = None
    for key in sorted(set(have) & set(want)):
        diff = have[key] - want[key]
        if best is None or abs(diff) > abs(best[1]):
            best = (key, diff)
    return best


def compare_caps(have: Subckt, want: Subckt, where: str, ref: str) -> CapComparison:
    """Capacitance of ``have`` (the file ``where``) against the reference ``want`` (described as ``ref``).

    Returns
    -------
    CapComparison
        Failure lines: each net total, then each net pair, outside :data:`CAP_TOL`
        or present on one side only.
    """
    name = _names(want, have)
    hp, wp = pair_caps(have), pair_caps(want)
    hn, wn = net_caps(hp), net_caps(wp)
    tol = f"tolerance \u00b1{CAP_TOL * 1e18:g} aF"
    out = []
    for n in sorted(set(hn) | set(wn)):
        if n not in hn:
            out.append(f"{where}: net {name[n]} carries no capacitance, {ref} {_af(wn[n])}")
        elif n not in wn:
            out.append(f"{where}: net {name[n]} carries {_af(hn[n])}, not a net of {ref}")
        elif abs(hn[n] - wn[n]) > CAP_TOL:
            out.append(f"{where}: net {name[n]} total C {_af(hn[n])}, {ref} {_af(wn[n])} "
                       f"(difference {(hn[n] - wn[n]) * 1e18:+.4f} aF), {tol}")
    for p in sorted(set(hp) | set(wp)):
        pair = f"{name[p[0]]}-{name[p[1]]}"
        if p not in hp:
            out.append(f"{where}: no capacitor {pair}, {ref} has {_af(wp[p])}")
        elif p not in wp:
            out.append(f"{where}: capacitor {pair} {_af(hp[p])}, {ref} has none")
        elif abs(hp[p] - wp[p]) > CAP_TOL:
            out.append(f"{where}: capacitor {pair} {_af(hp[p])}, {ref} {_af(wp[p])} "
                       f"(difference {(hp[p] - wp[p]) * 1e18:+.4f} aF), {tol}")
    big = largest_difference(hn, wn)
    return CapComparison(len(wn), len(wp), (name[big[0]], big[1]) if big else None, tuple(out))


def _param(d: Device, key: str) -> float:
    return spice_number(d.raw(key))


def _param_line(key: str, have: Device, want: Device, where: str, ref: str) -> str | None:
    """The failure line for parameter ``key`` of a device pair, or None when it agrees."""
    h, w = have.raw(key), want.raw(key)
    head = f"{where}: device {have.name} {key}"
    if h is None:
        return f"{head} absent, {ref} {key}={w}"
    if w is None:
        return f"{head}={h}, {ref} writes no {key}"
    hv, wv = _param(have, key), _param(want, key)
    if abs(hv - wv) <= PARAM_REL_TOL * abs(wv):
        return None
    rel = f" ({(hv - wv) / abs(wv):+.3g} relative)" if wv else ""
    return f"{head}={h}, {ref} {key}={w}{rel}, tolerance {PARAM_REL_TOL:g} relative"


def compare_devices(have: Subckt, want: Subckt, where: str, ref: str) -> list[str]:
    """Devices of ``have`` (the file ``where``) against the reference ``want``, paired by instance name.

    Returns
    -------
    list of str
        One line per device name written twice, per device on one side only, per model
        or net difference and per parameter outside :data:`PARAM_REL_TOL` or written on
        one side only.
    """
    hd = {d.name.lower(): d for d in have.devices}
    wd = {d.name.lower(): d for d in want.devices}
    names = [d.name.lower() for d in have.devices]
    out = [f"{where}: device {hd[n].name} written {names.count(n)} times" for n in dict.fromkeys(names)
           if names.count(n) > 1]
    for key, w in wd.items():
        h = hd.get(key)
        if h is None:
            out.append(f"{where}: no device {w.name} ({w.model} {' '.join(w.nodes)}), {ref} has it")
            continue
        if h.model.lower() != w.model.lower():
            out.append(f"{where}: device {h.name} is a {h.model}, {ref} a {w.model}")
        if [n.lower() for n in h.nodes] != [n.lower() for n in w.nodes]:
            out.append(f"{where}: device {h.name} nets {' '.join(h.nodes)}, {ref} {' '.join(w.nodes)}")
        written = list(dict.fromkeys(k for k, _ in w.params))
        keys = written + sorted({k for k, _ in h.params} - set(written))
        out += [ln for k in keys if (ln := _param_line(k, h, w, where, ref)) is not None]
    out += [f"{where}: device {h.name} ({h.model} {' '.join(h.nodes)}) is not in {ref}"
            for key, h in hd.items() if key not in wd]
    return out
