"""OpenSTA's delay calculation on the three arc kinds of bw_ebufn_1 and the two select groups of bw_mux2_1.

A small netlist puts two bw_ebufn_1 on one tri-state bus that a bw_mux2_1 reads; ``report_dcalc``
(template ``tristate_dcalc.tcl``) prints, for every arc and edge, the table OpenSTA looked up, the
input transition and load it looked it up at, and the delay and slew it took. :func:`parse_dcalc`
reads that report; :func:`check_dcalc` looks the same tables up in the Liberty at the reported
transition and load (bilinear, as OpenSTA does) and requires OpenSTA's value within the report's
rounding. OpenSTA names the output transition of a three-state arc by the states it joins: an
enable arc's ``Z1`` (Z -> 1) takes ``cell_rise`` and ``Z0`` takes ``cell_fall``; a disable arc's
``0Z`` takes ``cell_rise`` and ``1Z`` ``cell_fall`` (:data:`TABLE_EDGE`).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELLS, Arc, Cell
from ..errors import CheckError, ToolError
from ..fsutil import write_atomic
from ..liberty.header import read_header
from ..liberty.reader import arc_selector, read_arc_tables
from ..measure import Edge
from ..verify.interp import lookup
from .runner import render, run_sta, tcl_path, template_text

#: The three-state buffer and the multiplexer of the netlist, and its top module.
DRIVER, MUX, TOP = "bw_ebufn_1", "bw_mux2_1", "tribus"
#: Input transition (s) of every input port and load (F) on every output port of the report.
DCALC_TRANSITION = 100e-12
DCALC_LOAD = 10e-15
#: Decimals OpenSTA prints (in the Liberty's units, ns and pF).
DIGITS = 6
#: OpenSTA's output transition -> the edge (``cell_<edge>``, ``<edge>_transition``) of the Liberty table.
TABLE_EDGE = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
#: OpenSTA's arc type words -> Liberty ``timing_type``.
TIMING_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable",
                "tristate disable": "three_state_disable"}
_IN_EDGE = {"^": "rise", "v": "fall"}
_OUT_NAME = {"combinational": {"rise": "^", "fall": "v"}, "three_state_enable": {"rise": "Z1", "fall": "Z0"},
             "three_state_disable": {"rise": "0Z", "fall": "1Z"}}
_ARC_RE = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)\s*$")
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class DcalcArc:
    """One arc edge as ``report_dcalc`` printed it (SI units).

    Attributes
    ----------
    cell, from_pin, to_pin : str
        Library cell and its pins.
    timing_type, timing_sense : str
        Liberty's names of the timing group (``three_state_enable`` ...; ``positive_unate`` ...).
    in_edge : str
        ``"rise"`` or ``"fall"`` of ``from_pin``.
    out : str
        OpenSTA's output transition: ``^``, ``v``, ``Z1``, ``Z0``, ``0Z``, ``1Z``.
    transition : float
        Input transition the delay table was looked up at (s).
    load : float or None
        Output load it was looked up at (F); None for a table over the transition alone.
    delay : float
        Delay (s).
    slew : float or None
        Output slew (s); None where OpenSTA has no slew table (a disable arc without one).
    """

    cell: str
    from_pin: str
    to_pin: str
    timing_type: str
    timing_sense: str
    in_edge: str
    out: str
    transition: float
    load: float | None
    delay: float
    slew: float | None

    @property
    def edge(self) -> str:
        """The Liberty table edge of the output transition (:data:`TABLE_EDGE`)."""
        return TABLE_EDGE[self.out]

    @property
    def label(self) -> str:
        """``"bw_ebufn_1 TE_B v -> Z Z1 (three_state_enable, negative_unate)"``."""
        sym = "^" if self.in_edge == "rise" else "v"
        return (f"{self.cell} {self.from_pin} {sym} -> {self.to_pin} {self.out} "
                f"({self.timing_type}, {self.timing_sense})")


def tristate_verilog(mux: bool = True) -> str:
    """The netlist: ``u0`` and ``u1`` (bw_ebufn_1) drive ``bus`` from ``a`` and ``b`` under ``te0_b``
    and ``te1_b``; with ``mux``, ``um`` (bw_mux2_1) selects ``bus`` or ``c`` by ``s`` onto ``y``."""
    ports = ["a", "b", "te0_b", "te1_b"] + (["c", "s"] if mux else [])
    outs = ["bus"] + (["y"] if mux else [])
    lines = [f"// two {DRIVER} on one tri-state bus" + (f", read by a {MUX}" if mux else "")
             + " (written by benchwire)",
             f"module {TOP} ({', '.join(ports + outs)});", f"  input {', '.join(ports)};",
             f"  output {', '.join(outs)};",
             f"  {DRIVER} u0 (.A(a), .TE_B(te0_b), .Z(bus));",
             f"  {DRIVER} u1 (.A(b), .TE_B(te1_b), .Z(bus));"]
    if mux:
        lines.append(f"  {MUX} um (.A0(bus), .A1(c), .S(s), .X(y));")
    return "\n".join(lines + ["endmodule"]) + "\n"


def _value(line: str, name: str) -> float | None:
    m = re.match(rf"^\W*{name} = {_NUM}\s*$", line)
    return float(m.group(1)) if m else None


def parse_dcalc(text: str, time_unit: float = 1e-9, cap_unit: float = 1e-12,
                source: str = "report") -> list[DcalcArc]:
    """Every arc edge of ``report_dcalc`` output, in report order (pure).

    Parameters
    ----------
    text : str
        OpenSTA standard output.
    time_unit, cap_unit : float
        Seconds per report time unit and farads per report capacitance unit.
    source : str
        Name for messages.

    Raises
    ------
    ToolError
        Naming ``source`` and the arc when an arc block lacks its header, input transition or delay.
    """
    out: list[DcalcArc] = []
    head: dict[str, str] = {}
    cur: dict | None = None

    def close() -> None:
        if cur is None:
            return
        name = f"{source}: arc {cur['arc']}"
        for key in ("Cell", "Arc sense", "Arc type"):
            if key not in head:
                raise ToolError(f"{name}: no '{key}:' line before it")
        if head["Arc type"] not in TIMING_TYPES:
            raise ToolError(f"{name}: arc type {head['Arc type']!r} is none of {', '.join(TIMING_TYPES)}")
        if cur.get("transition") is None or cur.get("delay") is None:
            raise ToolError(f"{name}: no input_net_transition or Delay line")
        m = cur["m"]
        out.append(DcalcArc(head["Cell"], m.group(1), m.group(3), TIMING_TYPES[head["Arc type"]],
                            head["Arc sense"], _IN_EDGE[m.group(2)], m.group(4), cur["transition"] * time_unit,
                            None if cur.get("load") is None else cur["load"] * cap_unit, cur["delay"] * time_unit,
                            None if cur.get("slew") is None else cur["slew"] * time_unit))

    for line in text.splitlines():
        m = re.match(r"^(Library|Cell|Arc sense|Arc type): (.*?)\s*$", line)
        if m:
            close()
            cur = None
            head[m.group(1)] = m.group(2)
            continue
        m = _ARC_RE.match(line)
        if m:
            close()
            cur = {"m": m, "arc": line.strip()}
            continue
        if cur is None:
            continue
        for key, name in (("transition", "input_net_transition"), ("load", "total_output_net_capacitance"),
                          ("delay", "Delay"), ("slew", "Slew")):
            v = _value(line, name)
            if v is not None and cur.get(key) is None:
                cur[key] = v
    close()
    return out


def run_dcalc(liberty: Path, workdir: Path, transition: float = DCALC_TRANSITION, load: float = DCALC_LOAD,
              mux: bool = True, digits: int = DIGITS) -> list[DcalcArc]:
    """OpenSTA's ``report_dcalc`` of the netlist (:func:`tristate_verilog`) on ``liberty``, parsed.

    Parameters
    ----------
    transition : float
        Input transition of every input port (s).
    load : float
        Load on every output port (F).
    mux : bool
        Include the bw_mux2_1 (the library must hold it).

    Raises
    ------
    ToolError
        On any OpenSTA Warning or Error line (:func:`benchwire.sta.runner.run_sta`), naming the script.
    """
    workdir = Path(workdir)
    h = read_header(liberty)
    verilog = write_atomic(workdir / f"{TOP}.v", tristate_verilog(mux))
    script = render(template_text("tristate_dcalc.tcl"), "tristate_dcalc.tcl",
                    liberty=tcl_path(Path(liberty).resolve()), verilog=tcl_path(verilog.resolve()), top=TOP,
                    transition=f"{transition / h.time_scale:.9g}", load=f"{load / h.cap_scale:.9g}",
                    digits=digits, mux=int(mux))
    res = run_sta(script, workdir, name="tristate_dcalc")
    return parse_dcalc(res.stdout, h.time_scale, h.cap_scale, str(res.script))


def expected_edges(cell: Cell, from_pins: tuple[str, ...] | None = None) -> list[tuple[str, str, str, str, str, str]]:
    """(from pin, to pin, timing type, timing sense, input edge, OpenSTA output transition) of every
    table edge of ``cell``'s arcs (from ``from_pins`` only, when given): what report_dcalc must show."""
    out = []
    for arc in cell.arcs:
        if from_pins is not None and arc.related_pin not in from_pins:
            continue
        tt = arc.timing_type.value
        for case in arc.all_cases:
            key = (arc.related_pin, arc.pin, tt, arc.timing_sense.value, case.in_edge.value,
                   _OUT_NAME[tt][case.out_edge.value])
            if key not in out:
                out.append(key)
    return out


def missing_edges(arcs: list[DcalcArc], cell: Cell, from_pins: tuple[str, ...] | None = None) -> list[str]:
    """The table edges of ``cell`` (:func:`expected_edges`) that ``arcs`` lack, as text (pure)."""
    have = {(a.from_pin, a.to_pin, a.timing_type, a.timing_sense, a.in_edge, a.out)
            for a in arcs if a.cell == cell.name}
    return [f"{fp} {'^' if e == 'rise' else 'v'} -> {tp} {o} ({tt}, {ts})"
            for fp, tp, tt, ts, e, o in expected_edges(cell, from_pins) if (fp, tp, tt, ts, e, o) not in have]


@dataclass(frozen=True)
class DcalcCheck:
    """One reported arc edge against the Liberty (s).

    Attributes
    ----------
    arc : DcalcArc
    liberty : float
        The Liberty's ``cell_<edge>`` at the reported transition and load.
    other : float
        The opposite edge's table at the same point (a swap of the two would show as this value).
    bound : float
        What the report's rounding allows between the two (half a unit of the last printed digit of
        the delay, plus the most the table moves across half a unit of the transition and load).
    """

    arc: DcalcArc
    liberty: float
    other: float
    bound: float

    @property
    def error(self) -> float:
        return self.arc.delay - self.liberty

    @property
    def swap_visible(self) -> bool:
        """True when the two edges differ by more than the bound here (a swap would fail)."""
        return abs(self.other - self.liberty) > 2 * self.bound


def library_arc(cell: Cell, a: DcalcArc) -> Arc:
    """The arc of ``cell`` whose timing group OpenSTA reported as ``a`` (pins, timing type, sense)."""
    found = [x for x in cell.arcs
             if (x.related_pin, x.pin, x.timing_type.value) == (a.from_pin, a.to_pin, a.timing_type)]
    if len(found) > 1:
        found = [x for x in found if x.timing_sense.value == a.timing_sense]
    if len(found) != 1:
        raise CheckError(f"{a.label}: {cell.name} declares {len(found)} arcs of that kind and sense")
    return found[0]


def rounding_bound(tables: dict, name: str, transition: float, load: float | None, time_half: float,
                   cap_half: float) -> float:
    """Half a printed unit of the delay plus the largest change of table ``name`` over the box of half
    a printed unit around (``transition``, ``load``) (pure; SI units)."""
    ld = 0.0 if load is None else load
    centre = lookup(tables, name, transition, ld)
    corners = [lookup(tables, name, transition + dx, ld + dy) for dx in (-time_half, time_half)
               for dy in ((0.0,) if "index_2" not in tables else (-cap_half, cap_half))]
    return time_half + max(abs(c - centre) for c in corners)


def check_dcalc(arcs: list[DcalcArc], liberty: Path, digits: int = DIGITS,
                cells: dict[str, Cell] = CELLS) -> list[DcalcCheck]:
    """Each reported delay against the Liberty's own table at the reported transition and load.

    Raises
    ------
    CheckError
        Naming the arc, both values and the bound, for every arc edge whose delay differs from the
        Liberty's by more than the report's rounding (a table read under the wrong edge, group or
        arc shows here).
    """
    h = read_header(liberty)
    time_half, cap_half = 0.5 * 10.0 ** -digits * h.time_scale, 0.5 * 10.0 ** -digits * h.cap_scale
    tables: dict = {}
    out, bad = [], []
    for a in arcs:
        cell = cells[a.cell]
        arc = library_arc(cell, a)
        key = (cell.name, arc.key)
        if key not in tables:
            tables[key] = read_arc_tables(liberty, cell.name, arc.related_pin, arc.pin, **arc_selector(arc))
        tab = tables[key]
        ld = 0.0 if a.load is None else a.load
        mine, other = f"cell_{a.edge}", f"cell_{Edge(a.edge).opposite.value}"
        chk = DcalcCheck(a, lookup(tab, mine, a.transition, ld), lookup(tab, other, a.transition, ld),
                         rounding_bound(tab, mine, a.transition, a.load, time_half, cap_half))
        out.append(chk)
        if not abs(chk.error) <= chk.bound:
            at = f"{a.transition * 1e12:.4g} ps" + ("" if a.load is None else f", {a.load * 1e15:.4g} fF")
            bad.append(f"{a.label}: OpenSTA {a.delay * 1e12:.4f} ps, {Path(liberty).name} {mine} at {at} "
                       f"{chk.liberty * 1e12:.4f} ps (bound {chk.bound * 1e12:.2g} ps)")
    if bad:
        raise CheckError(f"{liberty}: OpenSTA's delays differ from the Liberty's tables: " + "; ".join(bad))
    return out


def tristate_report(liberty: Path, workdir: Path, mux: bool = True, transition: float = DCALC_TRANSITION,
                    load: float = DCALC_LOAD) -> list[DcalcCheck]:
    """Run :func:`run_dcalc`, require every table edge of bw_ebufn_1 (and of bw_mux2_1's select
    groups, with ``mux``) in the report, and check each delay against the Liberty (:func:`check_dcalc`).

    Raises
    ------
    ToolError
        On any OpenSTA Warning or Error line.
    CheckError
        Naming the arc edges the report lacks, or those whose delay differs from the Liberty's.
    """
    arcs = run_dcalc(liberty, workdir, transition, load, mux)
    gone = missing_edges(arcs, CELLS[DRIVER]) + (missing_edges(arcs, CELLS[MUX], ("S",)) if mux else [])
    if gone:
        raise CheckError(f"{Path(workdir) / 'tristate_dcalc.log'}: report_dcalc lacks {', '.join(gone)}")
    return check_dcalc(arcs, liberty)
