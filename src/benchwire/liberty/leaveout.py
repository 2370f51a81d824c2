"""What the liberty stage leaves out of the library: every cell and arc whose accuracy gate the
verify stage missed, as its verdict record states (:mod:`benchwire.verify.record`).

A cell is left out whole when a kit-peer median misses its bar, when a pin's capacitance check
misses, when a check that judges no single arc misses, or when every arc misses; otherwise each
missed arc alone is left out (its timing group), the rest of the cell written as it is. An arc the
record does not name (verify never judged it) counts as missed.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..characterize.result import CellResult

#: What the gates of an arc are, as PENDING.md states them.
ARC_BAR = ("every table within 5 % or 2 ps of direct ngspice at points it never used and at the limits; "
           "timing_sense as simulated; non-decreasing in load")
PIN_BAR = "rise, fall and mean input capacitance within 5 % of the charge method"
#: Entries whose values are capacitances (written in fF; the others are times, in ps).
_CAP_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance", "max_capacitance")


@dataclass(frozen=True)
class LeftOut:
    """A cell (``related_pin`` and ``pin`` None) or one arc left out of the library.

    Attributes
    ----------
    cell : str
    related_pin, pin : str or None
        The arc; None for the whole cell.
    bar : str
        The gate that was missed.
    measured : str
        The measured error (each missed gate's worst value).
    reason : str
        Why it is out, in a phrase.
    group : str
        The arc's group among several timing groups of its pin pair (``""`` for none).
    """

    cell: str
    related_pin: str | None
    pin: str | None
    bar: str
    measured: str
    reason: str
    group: str = ""

    @property
    def row(self) -> str:
        """Its PENDING.md row: ``left-out-<cell>`` or ``left-out-<cell>-<related_pin>-<pin>[-<group>]``."""
        return f"left-out-{self.cell}" + (f"-{self.related_pin}-{self.pin}" if self.related_pin else "") + (
            f"-{self.group}" if self.group else "")

    @property
    def what(self) -> str:
        if self.related_pin is None:
            return f"{self.cell} (whole cell)"
        return f"{self.cell} arc {self.related_pin}->{self.pin}" + (f" {self.group}" if self.group else "")


def _value(entry: str, v) -> str:
    if isinstance(v, str) or v is None:
        return str(v)
    if entry in _CAP_ENTRIES:
        return f"{v * 1e15:.4g} fF"
    return f"{v * 1e12:.4g} ps"


def describe_check(c: dict) -> str:
    """One phrase for a failed check of a record: entry, ratio to tolerance, where and at which point,
    the Liberty's value and the measured one (``cell_fall 1.10 of tolerance at A->Y, 1.157 ns,
    9.75 fF (Liberty 42.13 ps, ngspice 44.6 ps)``)."""
    if c.get("ratio") is None:
        return f"{c['entry']} at {c['where']}: declared {c['liberty']}, simulated {c['measured']}"
    pt = c.get("point")
    at = f", {pt['transition_s'] * 1e9:.4g} ns, {pt['load_f'] * 1e15:.4g} fF" if pt else ""
    return (f"{c['entry']} {c['ratio']:.2f} of tolerance at {c['where']}{at} "
            f"(Liberty {_value(c['entry'], c['liberty'])}, measured {_value(c['entry'], c['measured'])})")


def _group_error(g: dict) -> str:
    """The worst failed check of an arc or pin of a record, or why it has none."""
    if not g.get("checks"):
        return "not judged by verify (no check)"
    return describe_check(g["worst"])


def left_out(record: dict, arcs: list[tuple[str, str]]) -> list[LeftOut]:
    """What of one cell the library leaves out, from its verdict record (pure).

    Parameters
    ----------
    record : dict
        The cell's verdict record (:func:`benchwire.verify.record.read_record`).
    arcs : list of tuple
        (related_pin, pin) or (related_pin, pin, group) of every arc of the cell's characterisation
        result (:attr:`benchwire.cells.Arc.key`).

    Returns
    -------
    list of LeftOut
        Empty when every gate passed; one entry for the whole cell when a kit-peer median, a pin
        check or another check missed, or every arc missed; otherwise one per missed arc.
    """
    cell = record["cell"]
    judged = {(a["related_pin"], a["pin"], a.get("group", "")): a for a in record["arcs"]}
    arcs = [tuple(a) + ("",) * (3 - len(a)) for a in arcs]

    def arc_error(rp: str, pin: str, group: str) -> str:
        g = judged.get((rp, pin, group))
        return _group_error(g) if g else "not judged by verify (not in the record)"

    def name(rp: str, pin: str, group: str) -> str:
        return f"{rp}->{pin}" + (f" {group}" if group else "")

    missed = [a for a in arcs if judged.get(a, {}).get("verdict") != "pass"]
    whole: list[tuple[str, str, str]] = []      # (gate, bar, measured) of each gate of the whole cell
    for kind, p in record["peer"].items():
        if p["verdict"] == "fail":
            whole.append(("kit peer", f"kit-peer median ({kind}) <= {100 * p['bar']:.0f} %",
                          f"kit-peer median ({kind}) {100 * p['median']:.1f} %"))
    for g in record["pins"]:
        if g["verdict"] != "pass":
            whole.append(("pin capacitance", PIN_BAR, f"pin {g['pin']}: {_group_error(g)}"))
    for c in record["other"]:
        whole.append((c["entry"], f"{c['entry']} within its tolerance", describe_check(c)))
    every = bool(arcs) and len(missed) == len(arcs)
    if whole or every:
        gates = [w[0] for w in whole] + (["every arc"] if every else [])
        whole += [("arc", ARC_BAR, f"arc {name(*a)}: {arc_error(*a)}") for a in missed]
        return [LeftOut(cell, None, None, "; ".join(dict.fromkeys(w[1] for w in whole)),
                        "; ".join(w[2] for w in whole),
                        f"verify missed ({', '.join(dict.fromkeys(gates))}): the cell is left out of the library whole")]
    return [LeftOut(cell, rp, pin, ARC_BAR, arc_error(rp, pin, group),
                    f"verify missed on this arc: its timing group is left out, the rest of {cell} is written", group)
            for rp, pin, group in missed]


def apply_leave_out(result: CellResult, out: list[LeftOut]) -> CellResult | None:
    """``result`` without the arcs ``out`` names; None when ``out`` leaves the whole cell out (pure)."""
    if any(lo.related_pin is None for lo in out):
        return None
    gone = {(lo.related_pin, lo.pin, lo.group) for lo in out}
    return replace(result, arcs=[a for a in result.arcs if a.arc.key not in gone])
