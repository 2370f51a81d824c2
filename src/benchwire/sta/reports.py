"""Pure parsers of the OpenSTA reports and files benchwire uses.

Every parser takes text and returns SI values (s, F): OpenSTA prints in the
Liberty's units, which for benchwire's libraries are ns and pF; the unit
scale is a parameter so that a library in other units parses correctly.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import ToolError

#: OpenSTA report units for benchwire's Liberty files (``time_unit : "1ns"``,
#: ``capacitive_load_unit (1, pf)``).
NS = 1e-9
PF = 1e-12

_EDGES = {"^": "rise", "v": "fall"}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NUM_RE = re.compile(_NUM)


@dataclass(frozen=True)
class PathPoint:
    """One line of a ``report_checks`` path.

    Attributes
    ----------
    description : str
        Pin or event, e.g. ``"x1/Y (bw_inv_1)"``.
    edge : str
        ``"rise"`` or ``"fall"``.
    delay : float
        Incremental delay (s).
    time : float
        Arrival time (s).
    slew : float or None
        Transition time at the pin (s), when the report has a Slew column.
    cap : float or None
        Net capacitance (F) on driver and port lines, when the report has a Cap column.
    """

    description: str
    edge: str
    delay: float
    time: float
    slew: float | None = None
    cap: float | None = None

    @property
    def pin(self) -> str:
        """The pin or port name (first word of the description)."""
        return self.description.split()[0]


@dataclass(frozen=True)
class PathReport:
    """One path of ``report_checks`` (text format)."""

    startpoint: str
    endpoint: str
    points: tuple[PathPoint, ...]
    arrival: float

    def point(self, pin: str) -> PathPoint:
        """The point at ``pin`` (e.g. ``"x2/Y"``), or KeyError."""
        for p in self.points:
            if p.pin == pin:
                return p
        raise KeyError(f"path {self.startpoint} -> {self.endpoint} has no point {pin}")


def _columns(header: str) -> list[tuple[str, int]]:
    """(name, right end column) of each numeric column in a path header line."""
    cols = []
    for m in re.finditer(r"\S+", header):
        word = m.group(0)
        if word in ("Cap", "Slew", "Delay", "Time", "Fanout"):
            cols.append((word, m.end()))
    return cols


def parse_paths(text: str, time_unit: float = NS, cap_unit: float = PF, source: str = "report") -> list[PathReport]:
    """Parse every path of ``report_checks -format full`` output.

    Parameters
    ----------
    text : str
        OpenSTA standard output.
    time_unit, cap_unit : float
        Seconds per report time unit and farads per report capacitance unit.
    source : str
        Name for error messages (the script or log file).

    Returns
    -------
    list of PathReport
        In report order.

    Raises
    ------
    ToolError
        When a path block is malformed.
    """
    lines = text.splitlines()
    paths: list[PathReport] = []
    i = 0
    while i < len(lines):
        if not lines[i].startswith("Startpoint:"):
            i += 1
            continue
        start = lines[i].split(":", 1)[1].split("(")[0].strip()
        end = ""
        cols: list[tuple[str, int]] = []
        points: list[PathPoint] = []
        arrival = None
        i += 1
        while i < len(lines) and not lines[i].startswith("Startpoint:"):
            ln = lines[i]
            if ln.startswith("Endpoint:"):
                end = ln.split(":", 1)[1].split("(")[0].strip()
            elif "Delay" in ln and "Time" in ln and "Description" in ln:
                cols = _columns(ln)
            elif cols and "data arrival time" in ln:
                arrival = float(_NUM_RE.search(ln).group(0)) * time_unit
                i += 1
                break
            elif cols:
                pt = _parse_point(ln, cols, time_unit, cap_unit)
                if pt is not None:
                    points.append(pt)
            i += 1
        if not cols or arrival is None or not points:
            raise ToolError(f"{source}: malformed path report from {start!r}")
        paths.append(PathReport(startpoint=start, endpoint=end, points=tuple(points), arrival=arrival))
    return paths


def _parse_point(line: str, cols: list[tuple[str, int]], time_unit: float, cap_unit: float) -> PathPoint | None:
    m = re.search(r"\s([\^v])\s+(\S.*)$", line)
    if not m:
        return None
    head = line[: m.start()]
    values: dict[str, float] = {}
    for num in _NUM_RE.finditer(head):
        col = min(cols, key=lambda c: abs(c[1] - num.end()))[0]
        values[col] = float(num.group(0))
    if "Delay" not in values or "Time" not in values:
        return None
    return PathPoint(
        description=m.group(2).strip(),
        edge=_EDGES[m.group(1)],
        delay=values["Delay"] * time_unit,
        time=values["Time"] * time_unit,
        slew=values["Slew"] * time_unit if "Slew" in values else None,
        cap=values["Cap"] * cap_unit if "Cap" in values else None,
    )


def parse_annotated_delay(text: str, source: str = "report") -> dict[str, tuple[int, int, int]]:
    """Parse ``report_annotated_delay``: row name -> (total, annotated, not annotated).

    Raises
    ------
    ToolError
        When the table is absent.
    """
    rows: dict[str, tuple[int, int, int]] = {}
    inside = False
    for ln in text.splitlines():
        if ln.startswith("Delay type") and "Annotated" in ln:
            inside = True
            continue
        if not inside:
            continue
        m = re.match(r"^\s*(\S.*?)?\s+(\d+)\s+(\d+)\s+(\d+)\s*$", ln)
        if m:
            rows[(m.group(1) or "total").strip()] = (int(m.group(2)), int(m.group(3)), int(m.group(4)))
            if m.group(1) is None:
                break
    if "total" not in rows:
        raise ToolError(f"{source}: no report_annotated_delay table")
    return rows


_TIMESCALE_RE = re.compile(r"\(TIMESCALE\s+(\d+(?:\.\d*)?)\s*(s|ms|us|ns|ps|fs)\)", re.I)
_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_INST_RE = re.compile(r"\(INSTANCE\s*([^)\s]*)\s*\)")
_IOPATH_RE = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s*(?:\(([^)]*)\))?\s*\)")


def _triple_typ(text: str, unit: float) -> float:
    parts = text.split(":")
    val = parts[1] if len(parts) == 3 and parts[1] else parts[0]
    return float(val) * unit


def parse_sdf_iopaths(text: str, source: str = "sdf") -> dict[tuple[str, str, str], tuple[float, float]]:
    """IOPATH delays of an SDF file written by OpenSTA.

    Parameters
    ----------
    text : str
        SDF text.
    source : str
        File name for messages.

    Returns
    -------
    dict
        ``(instance, from_pin, to_pin) -> (rise delay, fall delay)`` in s (typical
        value of each triple; a single triple applies to both edges).

    Raises
    ------
    ToolError
        Naming the file when it has no TIMESCALE or no IOPATH.
    """
    m = _TIMESCALE_RE.search(text)
    if not m:
        raise ToolError(f"{source}: SDF has no TIMESCALE")
    unit = float(m.group(1)) * _SCALE[m.group(2).lower()]
    out: dict[tuple[str, str, str], tuple[float, float]] = {}
    cells = text.split("(CELL")[1:]
    for block in cells:
        im = _INST_RE.search(block)
        inst = im.group(1) if im else ""
        for io in _IOPATH_RE.finditer(block):
            rise = _triple_typ(io.group(3), unit)
            fall = _triple_typ(io.group(4), unit) if io.group(4) is not None else rise
            out[(inst, io.group(1), io.group(2))] = (rise, fall)
    if not out:
        raise ToolError(f"{source}: SDF has no IOPATH")
    return out
