"""The verdict record of the ``verify`` stage, which the ``liberty`` stage reads.

One JSON file per cell beside its characterisation result, ``runs/<kit>/<corner>/<cell>.verdicts.json``:
the SHA-256 of the result file that was judged, each arc's verdict with its worst check (ratio to
tolerance, table, point), each input pin's capacitance checks, any other failed check, and the
kit-peer medians with their verdicts. Every accuracy gate is ``pass`` or ``fail``: a missed gate is
never held as pending. The liberty stage refuses a record that is missing, unreadable, or whose
digest is not the result's own (:func:`read_record`), and leaves out of the library what it names as
missed (:mod:`benchwire.liberty.leaveout`).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from pathlib import Path

from ..cells import Cell
from ..characterize.result import CellResult
from ..characterize.stage import result_path
from ..errors import BenchwireError
from ..fsutil import read_text, write_atomic
from .entries import EntryCheck
from .peer import PEER_BARS, gate_verdicts

#: Entries of an input pin's capacitance checks.
PIN_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance")
#: Limit entries: checked per arc, named by a pin (``max_transition`` of the arc's input or output,
#: ``max_capacitance`` of its output); a miss counts against every arc of that pin.
LIMIT_ENTRIES = ("max_transition", "max_capacitance")
#: Verdicts a record holds.
RECORD_VERDICTS = ("pass", "fail")
#: A table check's detail names its worst point so (:func:`benchwire.verify.entries.table_checks`).
_POINT = re.compile(r"transition ([0-9.eE+-]+) s, load ([0-9.eE+-]+) F")


def record_path(root: Path, kit: str, corner: str, cell: str) -> Path:
    """The verdict record of ``cell``, beside its characterisation result (not committed)."""
    return Path(root) / "runs" / kit / corner / f"{cell}.verdicts.json"


def file_digest(path: Path) -> str:
    """SHA-256 (hex) of the bytes of ``path``.

    Raises
    ------
    BenchwireError
        Naming ``path`` when it cannot be read.
    """
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as exc:
        raise BenchwireError(f"{path}: cannot read: {exc.strerror or exc}") from None


def judged_results(root: Path, kit: str, corner: str, cells: tuple[str, ...]) -> list[tuple[Path, str, CellResult]]:
    """(file, its SHA-256, the result) of each cell's characterisation result, in order.

    Raises
    ------
    BenchwireError
        Naming the file when it is missing or unreadable, or changed while it was read.
    """
    out = []
    for name in cells:
        path = result_path(root, kit, corner, name)
        if not path.is_file():
            raise BenchwireError(f"{path}: no characterisation result of {name} (run the characterize stage)")
        digest = file_digest(path)
        res = CellResult.load(path)
        if file_digest(path) != digest:
            raise BenchwireError(f"{path}: changed while it was read; run the verify stage again")
        out.append((path, digest, res))
    return out


def peer_verdicts(medians: dict[str, float]) -> dict[str, str]:
    """Kind -> ``pass`` or ``fail`` for each kit-peer median that has a bar (pure).

    Parameters
    ----------
    medians : dict of str to float
        Netlist kind -> median |relative error| (fraction). A kind without a bar (the kit's own
        netlist, reported as information) gets no verdict.

    Returns
    -------
    dict of str to str
        ``fail`` for a median over its bar (or not a number), else ``pass``.
    """
    return {kind: v.verdict for kind, v in gate_verdicts(medians).items()}


def _key(c: EntryCheck) -> float:
    """How bad a check is: its ratio; a failed check without a usable ratio counts as worst."""
    if c.ratio is None or math.isnan(c.ratio):
        return math.inf if not c.passed else 0.0
    return float(c.ratio)


# The worst check of an arc or pin: the one the record and PENDING.md name.
def worst_check(checks: list[EntryCheck]) -> EntryCheck | None:
    """The check of largest ratio to tolerance (a failed one without a number first); None for none."""
    worst = None
    for c in checks:
        if worst is None or _key(c) > _key(worst):
            worst = c
    return worst


def arc_checks_of(checks: list[EntryCheck], related_pin: str, pin: str, group: str = "") -> list[EntryCheck]:
    """The checks that judge the arc ``related_pin -> pin`` (of ``group``, when a pin pair has several
    timing groups) (pure): those made on it, and the limits of its input and output pins (a limit is
    checked with the tables of each arc of its pin, and names only the pin, so a missed one counts
    against every arc of that pin)."""
    arc = f"{related_pin}->{pin}" + (f" {group}" if group else "")
    return [c for c in checks
            if c.where == arc or (c.entry in LIMIT_ENTRIES and c.where in (related_pin, pin))]


def pin_checks_of(checks: list[EntryCheck], pin: str) -> list[EntryCheck]:
    """The capacitance checks of input pin ``pin`` (pure)."""
    return [c for c in checks if c.entry in PIN_ENTRIES and c.where == pin]


def check_dict(c: EntryCheck) -> dict:
    """A check as the record holds it, with its worst point when the check names one."""
    d = c.to_dict()
    m = _POINT.search(c.detail or "")
    if m:
        d["point"] = {"transition_s": float(m.group(1)), "load_f": float(m.group(2))}
    return d


def _group(checks: list[EntryCheck]) -> dict:
    """Verdict, worst check and failed checks of one arc or pin; ``fail`` when nothing judged it."""
    worst = worst_check(checks)
    return {"verdict": "pass" if checks and all(c.passed for c in checks) else "fail",
            "checks": len(checks),
            "worst": check_dict(worst) if worst is not None else None,
            "failed": [check_dict(c) for c in checks if not c.passed]}


def cell_verdicts(cell: Cell, checks: list[EntryCheck], peer: dict[str, float]) -> dict:
    """Every verdict of one cell (pure): arcs, input pins, other checks and kit peers.

    Parameters
    ----------
    cell : Cell
        The cell: its arcs and input pins are what is judged (an arc or pin without a check fails).
    checks : list of EntryCheck
        Every entry check verify made on the cell (ratios dimensionless, values SI).
    peer : dict of str to float
        Kit-peer medians by netlist kind (fraction); empty for a cell without a kit peer.

    Returns
    -------
    dict
        ``arcs`` (list, in the cell's order: related_pin, pin, verdict, checks, worst, failed),
        ``pins`` (list: pin, verdict, ...), ``other`` (failed checks that judge no arc or pin),
        ``peer`` (kind -> median, bar, verdict; ``reported`` for a kind without a bar) and
        ``verdict`` (``pass`` only when every one of them passes).
    """
    arcs = [{"related_pin": a.related_pin, "pin": a.pin, **({"group": a.group} if a.group else {}),
             **_group(arc_checks_of(checks, *a.key))}
            for a in cell.arcs]
    pins = [{"pin": p.name, **_group(pin_checks_of(checks, p.name))} for p in cell.inputs]
    judged = {id(c) for a in cell.arcs for c in arc_checks_of(checks, *a.key)}
    judged |= {id(c) for p in cell.inputs for c in pin_checks_of(checks, p.name)}
    other = [check_dict(c) for c in checks if id(c) not in judged and not c.passed]
    verdicts = peer_verdicts(peer)
    peers = {kind: {"median": float(value), "bar": PEER_BARS.get(kind), "verdict": verdicts.get(kind, "reported")}
             for kind, value in peer.items()}
    ok = (all(g["verdict"] == "pass" for g in arcs + pins) and not other
          and all(v == "pass" for v in verdicts.values()))
    return {"arcs": arcs, "pins": pins, "other": other, "peer": peers, "verdict": "pass" if ok else "fail"}


def build_record(cell: Cell, checks: list[EntryCheck], peer: dict[str, float], results: str, digest: str,
                 provenance: dict) -> dict:
    """The verdict record of one cell (pure): :func:`cell_verdicts` with what was judged.

    ``results`` is the characterisation result file as printed, ``digest`` its SHA-256,
    ``provenance`` the stamp of the verify run.
    """
    return {"cell": cell.name, "results": results, "results_sha256": digest, "provenance": provenance,
            **cell_verdicts(cell, checks, peer)}


def write_record(path: Path, record: dict) -> Path:
    """Write the record atomically."""
    return write_atomic(path, json.dumps(record, indent=1, sort_keys=True) + "\n")


def _malformed(path: Path, what: str) -> BenchwireError:
    return BenchwireError(f"{path}: not a verdict record of the verify stage ({what}); run the verify stage")


def read_record(path: Path, cell: str, results: Path, digest: str) -> dict:
    """The verdict record of ``cell`` at ``path``, checked against the result file ``results`` as read
    now (``digest``, its SHA-256).

    Raises
    ------
    BenchwireError
        One line naming ``path``: missing (verify has not judged the cell), not a record of
        ``cell``, or the digest it judged is not ``digest`` (the cell was characterised again since).
    """
    path = Path(path)
    if not path.is_file():
        raise BenchwireError(f"{path}: no verdict record of {cell} (run the verify stage before liberty)")
    try:
        rec = json.loads(read_text(path, "verdict record"))
    except ValueError as exc:
        raise _malformed(path, f"JSON: {exc}") from None
    if not isinstance(rec, dict) or rec.get("cell") != cell:
        raise _malformed(path, f"not the record of {cell}")
    try:
        bad = [g for g in (*rec["arcs"], *rec["pins"]) if g["verdict"] not in RECORD_VERDICTS]
        bad += [k for k, p in rec["peer"].items() if p["verdict"] not in (*RECORD_VERDICTS, "reported")]
        if bad:
            raise ValueError(f"verdict of {bad[0] if isinstance(bad[0], str) else bad[0].get('pin')} "
                             "is not pass or fail")
        if not isinstance(rec["other"], list) or not all(isinstance(a["related_pin"], str) and
                                                         isinstance(a["pin"], str) for a in rec["arcs"]):
            raise ValueError("arcs or other checks malformed")
        judged = str(rec["results_sha256"])
    except (KeyError, TypeError, AttributeError, ValueError) as exc:
        raise _malformed(path, f"{type(exc).__name__} {exc}") from None
    if judged != digest:
        raise BenchwireError(f"{path}: judged {rec.get('results', results)} with sha256 {judged[:16]}, but "
                             f"{results} now has sha256 {digest[:16]} (characterised again since): "
                             "run the verify stage")
    return rec
