"""Design-rule checks: Magic (``drc(fast)``, ``drc(full)``) and KLayout with the kit deck."""
from __future__ import annotations

import re
import shutil
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ToolError
from ..toolrun import run_tool
from ..kit import Kit
from .magic import write_gds
from .tool import render, run_folder, run_magic, stage_mag, template_text

#: Magic DRC styles benchwire runs.
MAGIC_STYLES = ("drc(fast)", "drc(full)")

#: Rules a lone cell without well taps must break in ``drc(full)`` (the taps
#: come from tap cells placed in the row): nwell without a metal-connected
#: N+ tap, and the latch-up distance of N-diff to P-tap and P-diff to N-tap.
UNTAPPED_CELL_RULES = frozenset({"nwell.4", "LU.2", "LU.3"})

#: KLayout deck switches: front end, back end, off-grid/angle, floating metal.
KLAYOUT_SWITCHES = {"feol": "true", "beol": "true", "offgrid": "true", "floating_met": "true"}

#: Seconds a KLayout DRC run may take.

#: Margin (um) around the cell searched for Magic DRC error areas; larger than
#: any rule distance of sky130A (latch-up rules: 15 um).
MAGIC_DRC_MARGIN_UM = 20.0

_RULE_ID_RE = re.compile(r"\(([^()]*)\)\s*$")


@dataclass(frozen=True)
class DrcReport:
    """Errors of one DRC run.

    Attributes
    ----------
    tool : str
        ``"magic"`` or ``"klayout"``.
    style : str
        Magic DRC style, or the KLayout deck name and switches.
    subject : Path
        The checked layout.
    counts : dict
        Rule name -> number of error boxes (Magic) or markers (KLayout).
    messages : dict
        Rule name -> the tool's description of the rule.
    """

    tool: str
    style: str
    subject: Path
    counts: dict[str, int] = field(default_factory=dict)
    messages: dict[str, str] = field(default_factory=dict)

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def rules(self) -> frozenset[str]:
        return frozenset(r for r, n in self.counts.items() if n)

    def unexpected(self, allowed: frozenset[str] | set[str] = frozenset()) -> dict[str, int]:
        """Errors of rules not in ``allowed``."""
        return {r: n for r, n in self.counts.items() if n and r not in allowed}

    def summary(self) -> str:
        """One line per rule, for stage output."""
        head = f"{self.tool} {self.style}: {self.total} error(s) in {self.subject.name}"
        lines = [head] + [f"  {r}: {n}  ({self.messages.get(r, '')})" for r, n in sorted(self.counts.items())]
        return "\n".join(lines)


def rule_name(why: str) -> str:
    """The rule id of a Magic DRC message, e.g. ``"poly.2"`` from ``"... (poly.2)"``.

    Messages without a trailing parenthesised id are kept whole.
    """
    m = _RULE_ID_RE.search(why.strip())
    return m.group(1).strip() if m else why.strip()


def parse_magic_drc(text: str, subject: Path, style: str) -> DrcReport:
    """Read the ``BW_RULE`` lines printed by the DRC template."""
    counts: dict[str, int] = {}
    messages: dict[str, str] = {}
    for line in text.splitlines():
        if not line.startswith("BW_RULE\t"):
            continue
        parts = line.split("\t")
        if len(parts) != 3 or not parts[2].strip().isdigit():
            raise ToolError(f"{subject}: unreadable magic DRC line {line!r}")
        rule = rule_name(parts[1])
        counts[rule] = counts.get(rule, 0) + int(parts[2])
        messages[rule] = parts[1].strip()
    return DrcReport(tool="magic", style=style, subject=Path(subject), counts=counts, messages=messages)


def magic_drc(kit: Kit, mag: Path, style: str = "drc(full)") -> DrcReport:
    """Run Magic's DRC on a ``.mag`` in one style.

    Parameters
    ----------
    kit : Kit
        Kit whose Magic technology holds the rules.
    mag : Path
        Layout to check.
    style : str
        ``"drc(fast)"`` or ``"drc(full)"`` (``"drc(routing)"`` is accepted too).

    Returns
    -------
    DrcReport
        Error boxes counted per rule.
    """
    mag = Path(mag)
    if not re.fullmatch(r"drc\([a-z]+\)", style):
        raise ToolError(f"{mag}: not a Magic DRC style: {style!r}")
    with run_folder("drc") as folder:
        cell = stage_mag(mag, folder)
        script = render(template_text("layout", "drc.tcl"), str(mag), cell=cell, style=style,
                        margin=f"{MAGIC_DRC_MARGIN_UM:g}")
        out = run_magic(kit, script, folder, mag)
    return parse_magic_drc(out, mag, style)


def parse_lyrdb(text: str, subject: Path, style: str = "klayout") -> DrcReport:
    """Count the markers of a KLayout report database (``.lyrdb`` XML) per category."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise ToolError(f"{subject}: KLayout report is not valid XML: {exc}") from None
    if root.tag != "report-database":
        raise ToolError(f"{subject}: not a KLayout report database (root <{root.tag}>)")
    messages: dict[str, str] = {}
    for cat in root.iter("category"):
        name = (cat.findtext("name") or "").strip()
        if name:
            messages[name] = (cat.findtext("description") or "").strip()
    counts: dict[str, int] = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat:
            raise ToolError(f"{subject}: KLayout marker without a category")
        counts[cat] = counts.get(cat, 0) + 1
    return DrcReport(tool="klayout", style=style, subject=Path(subject), counts=counts,
                     messages={k: v for k, v in messages.items() if k in counts})


def klayout_drc(kit: Kit, mag: Path, threads: int = 2) -> DrcReport:
    """Run the kit's KLayout DRC deck on the GDS that Magic writes from ``mag``.

    The GDS and the report stay in a temporary folder. The deck's rule groups
    are switched on through ``-rd`` variables (:data:`KLAYOUT_SWITCHES`);
    with none set the deck checks almost nothing.

    Returns
    -------
    DrcReport
        Markers counted per rule category.
    """
    mag = Path(mag)
    deck = kit.klayout_drc
    if not deck.is_file():
        raise ToolError(f"{deck}: KLayout DRC deck missing")
    exe = shutil.which("klayout")
    if exe is None:
        raise ToolError("klayout is not on PATH")
    style = f"{deck.name} " + " ".join(f"{k}={v}" for k, v in KLAYOUT_SWITCHES.items())
    with run_folder("klayout") as folder:
        gds = write_gds(kit, mag, folder / f"{mag.stem}.gds")
        report = folder / "report.lyrdb"
        cmd = [exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"thr={int(threads)}"]
        for k, v in KLAYOUT_SWITCHES.items():
            cmd += ["-rd", f"{k}={v}"]
        run_tool(cmd, folder, mag, f"klayout DRC ({deck})")
        if not report.is_file():
            raise ToolError(f"{mag}: klayout DRC ({deck}) wrote no report")
        return parse_lyrdb(report.read_text(), mag, style)
