"""netgen LVS: run it, and judge its report (netgen's exit status says nothing).

netgen exits 0 on a mismatch, and a report can say "match uniquely" beside
property or port errors, so :func:`parse_netgen_report` passes a comparison
only on a unique final match with no property, pin or element mismatch
anywhere in the report.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..toolrun import run_tool
from ..kit import Kit

#: Seconds a netgen run may take.

_FINAL_RE = re.compile(r"^Final result:\s*(.*)$", re.M)
_PROPERTY_RE = re.compile(r"property errors", re.I)
_PROPERTY_DETAIL_RE = re.compile(r"circuit1:.*circuit2:", re.I)
_PIN_RE = re.compile(r"failed pin matching|with port errors|\(no pin\b|no matching pin", re.I)
_MISMATCH_RE = re.compile(r"\*\*Mismatch\*\*|Netlists do not match|no matching (element|net|instance)", re.I)


@dataclass(frozen=True)
class LvsResult:
    """Verdict of one netgen comparison.

    Attributes
    ----------
    final : str
        Text after netgen's last ``Final result:``.
    unique : bool
        The final result is "Circuits match uniquely."
    property_errors : tuple of str
        Property mismatch lines (e.g. ``w circuit1: 0.65 circuit2: 0.55``),
        or the summary line when netgen gives no detail.
    pin_errors : tuple of str
        Lines reporting unmatched or mismatched subcircuit pins.
    mismatches : tuple of str
        Lines reporting device or net mismatches.
    report : str
        The whole report text.
    """

    final: str
    unique: bool
    property_errors: tuple[str, ...]
    pin_errors: tuple[str, ...]
    mismatches: tuple[str, ...]
    report: str = ""

    @property
    def ok(self) -> bool:
        return self.unique and not (self.property_errors or self.pin_errors or self.mismatches)

    def reasons(self) -> list[str]:
        """Why the comparison failed (empty when it passed)."""
        out = []
        if not self.unique:
            out.append(f"final result: {self.final or '(none)'}")
        out += [f"property error: {p}" for p in self.property_errors]
        out += [f"pin error: {p}" for p in self.pin_errors]
        out += [f"mismatch: {m}" for m in self.mismatches]
        return out


def parse_netgen_report(text: str) -> LvsResult:
    """Judge a netgen LVS report.

    Parameters
    ----------
    text : str
        Contents of the report file netgen writes.

    Raises
    ------
    ToolError
        When the report has no ``Final result:`` line (netgen did not finish).
    """
    finals = _FINAL_RE.findall(text)
    if not finals:
        raise ToolError("netgen report has no 'Final result:' line")
    final = finals[-1].strip()
    lines = [ln.strip() for ln in text.splitlines()]
    details = tuple(ln for ln in lines if _PROPERTY_DETAIL_RE.search(ln))
    flagged = tuple(ln for ln in lines if _PROPERTY_RE.search(ln))
    props = details if details else flagged
    pins = tuple(ln for ln in lines if _PIN_RE.search(ln))
    pin_table = _pin_table_mismatches(text)
    mism = tuple(ln for ln in lines if _MISMATCH_RE.search(ln) and ln not in pin_table)
    return LvsResult(final=final, unique=final == "Circuits match uniquely.",
                     property_errors=props, pin_errors=tuple(dict.fromkeys(pins + pin_table)),
                     mismatches=mism, report=text)


def _pin_table_mismatches(text: str) -> tuple[str, ...]:
    """``**Mismatch**`` rows inside "Subcircuit pins:" tables."""
    out: list[str] = []
    inside = False
    for ln in text.splitlines():
        if ln.startswith("Subcircuit pins:"):
            inside = True
        elif inside and (not ln.strip() or ln.startswith(("Cell pin", "Device classes"))):
            inside = False
        elif inside and "**Mismatch**" in ln:
            out.append(ln.strip())
    return tuple(out)


def run_lvs(kit: Kit, layout_netlist: Path, schematic_netlist: Path, cell: str) -> LvsResult:
    """Compare a layout netlist with a schematic netlist using netgen and the kit's set-up.

    Parameters
    ----------
    kit : Kit
        Kit whose ``netgen/<kit>_setup.tcl`` defines device classes and property tolerances.
    layout_netlist, schematic_netlist : Path
        SPICE netlists each holding ``.subckt cell``.
    cell : str
        Subcircuit compared in both.

    Returns
    -------
    LvsResult
        The parsed verdict; ``ok`` only on a clean unique match.

    Raises
    ------
    ToolError
        When netgen is missing, fails to run or writes no readable report
        (the message names the netlists).
    """
    layout_netlist, schematic_netlist = Path(layout_netlist), Path(schematic_netlist)
    for f in (layout_netlist, schematic_netlist):
        if not f.is_file():
            raise ToolError(f"{f}: no such netlist")
    if not re.fullmatch(r"[A-Za-z_][\w]*", cell):
        raise ToolError(f"{layout_netlist}: bad cell name {cell!r}")
    setup = kit.netgen_setup
    exe = shutil.which("netgen")
    if exe is None:
        raise ToolError("netgen is not on PATH")
    subject = f"{layout_netlist} vs {schematic_netlist}"
    with tempfile.TemporaryDirectory(prefix="bw-lvs-") as d:
        folder = Path(d)
        lay = folder / "layout.spice"
        sch = folder / "schematic.spice"
        shutil.copyfile(layout_netlist, lay)
        shutil.copyfile(schematic_netlist, sch)
        report = folder / "report.out"
        cmd = [exe, "-batch", "lvs", f"{lay.name} {cell}", f"{sch.name} {cell}", str(setup), report.name]
        run_tool(cmd, folder, subject, "netgen")
        if not report.is_file():
            raise ToolError(f"{subject}: netgen wrote no report")
        text = report.read_text()
    try:
        return parse_netgen_report(text)
    except ToolError as exc:
        raise ToolError(f"{subject}: {exc}") from None
