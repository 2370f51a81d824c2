"""Yosys maps a design with a tri-state bus onto the library's three-state buffer; SAT proves it.

Flow (template ``map_tristate.ys``): ``tribuf`` makes a ``$tribuf`` of each ``en ? a : 1'bz``,
``synth`` a ``$_TBUF_``; a techmap file (``tbuf_map.v``, filled from the library) puts the library's
three-state buffer in its place with an inverter on its active-low enable; ``abc -liberty`` maps the
rest. Two things of yosys 0.69 the flow works around, both measured here: ``read_verilog`` warns
"Yosys has only limited support for tri-state logic at the moment" on each tri-state assignment,
and ``check`` counts a bus of several tri-state drivers as a net with "multiple conflicting drivers"
(so ``check -assert`` would stop the flow): its report is read instead (:func:`bus_problems`), and
every problem must be a net whose drivers are all three-state outputs.

The mapped netlist is proved equal to the RTL with the template ``equiv_tristate.ys``: the tri-state
nets become logic (``tribuf -formal``), the undriven value 0 in one miter and 1 in the other.
"""
from __future__ import annotations

import re
from contextlib import contextmanager
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from typing import Iterator

from ..errors import CheckError, ToolError
from ..fsutil import read_text, write_atomic
from ..logic import parse_function
from .runner import (PROOF_FAIL, PROOF_OK, LibCell, library_logic, parse_stat_json, render, run_yosys,
                     template_text, ys_path)

#: The packaged design (``benchwire/synth/templates/<TRISTATE_DESIGN>``) and its top module.
TRISTATE_DESIGN = "tribus.v"
TRISTATE_TOP = "tribus"

#: yosys's escape of a public name in its reports.
BACKSLASH = "\\"
_CONFLICT_RE = re.compile(r"^Warning: multiple conflicting drivers for (\S+?)\.(\S+):\s*$")
_DRIVER_RE = re.compile(r"^\s+port (\S+?)\[\d+\] of cell (\S+) \((\S+)\)\s*$")
_FOUND_RE = re.compile(r"^Found and reported (\d+) problems\.\s*$")


@contextmanager
def tristate_design() -> Iterator[Path]:
    """The packaged tri-state design as a file on disk (works from an installed package too)."""
    with resources.as_file(resources.files("benchwire.synth").joinpath("templates", TRISTATE_DESIGN)) as path:
        yield path


def tristate_buffer(logic: dict[str, LibCell]) -> tuple[LibCell, str, str]:
    """The library's three-state buffer with an active-low enable: (cell, data pin, enable pin).

    That is a cell of two inputs whose output's ``function`` is one of them and whose ``three_state``
    is the other; the first such cell in the library.

    Raises
    ------
    ToolError
        When the library has none.
    """
    for c in logic.values():
        if c.three_state is None or len(c.inputs) != 2:
            continue
        f, tri = parse_function(c.function), parse_function(c.three_state)
        if f.op == "var" and tri.op == "var" and {f.name, tri.name} == set(c.inputs):
            return c, f.name, tri.name
    raise ToolError("the library has no three-state buffer (two inputs; function one of them, "
                    "three_state the other): yosys cannot map a tri-state bus onto it")


def bus_problems(report: str, tristate_outputs: dict[str, str],
                 source: str = "check") -> dict[str, list[tuple[str, str]]]:
    """The tri-state buses of a yosys ``check`` report (pure).

    Parameters
    ----------
    report : str
        The text ``check`` printed.
    tristate_outputs : dict
        Cell type -> its three-state output pin.
    source : str
        Name for messages.

    Returns
    -------
    dict
        Net -> its drivers, (instance, cell type) each, one entry per "multiple conflicting
        drivers" problem, every driver a three-state output.

    Raises
    ------
    CheckError
        Naming ``source`` when the report holds any other problem, a conflicting driver that is
        not a three-state output, or a problem count unlike the problems listed.
    """
    buses: dict[str, list[tuple[str, str]]] = {}
    net = None
    found = None
    for line in report.splitlines():
        m = _CONFLICT_RE.match(line)
        if m:
            net = m.group(2).lstrip(BACKSLASH)
            buses[net] = []
            continue
        m = _DRIVER_RE.match(line)
        if m and net is not None:
            port, inst, kind = m.groups()
            if tristate_outputs.get(kind) != port:
                raise CheckError(f"{source}: net {net} has driver {inst} ({kind}) port {port}, "
                                 "not a three-state output")
            buses[net].append((inst.lstrip(BACKSLASH), kind))
            continue
        net = None
        m = _FOUND_RE.match(line)
        if m:
            found = int(m.group(1))
        elif line.startswith("Warning:"):
            raise CheckError(f"{source}: yosys check reports {line.strip()!r}")
    if found is None:
        raise CheckError(f"{source}: not a yosys check report (no 'Found and reported' line)")
    if found != len(buses):
        raise CheckError(f"{source}: {found} problems, of which {len(buses)} tri-state buses")
    return buses


@dataclass(frozen=True)
class TristateMapping:
    """A tri-state design mapped onto the library.

    Attributes
    ----------
    cells : dict
        Cell type -> count in the mapped design.
    buses : dict
        Net -> its three-state drivers (:func:`bus_problems`).
    netlist, log : Path
        Mapped structural Verilog and the yosys log.
    warnings : tuple of str
        yosys's distinct warning lines of the mapping (written down, not failures).
    """

    cells: dict
    buses: dict
    netlist: Path
    log: Path
    warnings: tuple[str, ...]


def _plain(line: str, design: Path) -> str:
    """A yosys warning line without the design's folder and line number (so repeats are one)."""
    line = line.strip().replace(str(Path(design).resolve().parent) + "/", "")
    return re.sub(r"^(\S+?):\d+: ", r"\1: ", line)


def map_tristate_design(liberty: Path, design: Path, top: str, workdir: Path) -> TristateMapping:
    """Map ``design`` (with tri-state buses) onto ``liberty``: ``tribuf``, the techmap of ``$_TBUF_``
    onto the library's three-state buffer, ``abc -liberty`` for the rest.

    Raises
    ------
    ToolError
        When a file is missing, the library has no buffer (ABC crashes without one) or no
        three-state buffer, or yosys fails.
    CheckError
        Naming the design when the mapped netlist holds a cell the library does not have, when no
        three-state buffer was placed, or when yosys's check reports a problem other than a bus of
        three-state drivers.
    """
    workdir = Path(workdir)
    for f in (liberty, design):
        if not Path(f).is_file():
            raise ToolError(f"{f}: missing")
    logic = library_logic(liberty)
    if not any(c.is_buffer for c in logic.values()):
        raise ToolError(f"{liberty}: the library has no buffer cell (one input, function equal to it); "
                        "yosys abc -liberty cannot map onto it (ABC fails with status B)")
    try:
        tbuf, data, enable_b = tristate_buffer(logic)
    except ToolError as exc:
        raise ToolError(f"{liberty}: {exc}") from None
    tmap = write_atomic(workdir / "tbuf_map.v", render(template_text("tbuf_map.v"), "tbuf_map.v", cell=tbuf.name,
                                                       data=data, enable_b=enable_b, output=tbuf.output))
    mapped, stat, check = (workdir / f"{top}_mapped.v", workdir / f"{top}_stat.json", workdir / f"{top}_check.txt")
    for f in (stat, check):
        f.unlink(missing_ok=True)
    script = render(template_text("map_tristate.ys"), "map_tristate.ys", liberty=ys_path(Path(liberty).resolve()),
                    design=ys_path(Path(design).resolve()), top=top, tbuf_map=ys_path(tmap.resolve()),
                    mapped=ys_path(mapped.resolve()), stat_json=ys_path(stat.resolve()),
                    check=ys_path(check.resolve()))
    res = run_yosys(script, workdir, name=f"map_{top}")
    counts = parse_stat_json(read_text(stat, "yosys stat", ToolError), str(stat))
    other = {k: v for k, v in counts.items() if k not in logic}
    if other:
        raise CheckError(f"{design}: mapped onto {Path(liberty).name} still holds {other}, not library cells")
    if tbuf.name not in counts:
        raise CheckError(f"{design}: mapped onto {Path(liberty).name} without {tbuf.name}: {counts}")
    outs = {c.name: c.output for c in logic.values() if c.three_state is not None}
    buses = bus_problems(read_text(check, "yosys check report", ToolError), outs, str(check))
    warnings = tuple(dict.fromkeys(_plain(ln, design) for ln in res.log.splitlines() if "Warning:" in ln))
    return TristateMapping(counts, buses, mapped, res.script.with_suffix(".log"), warnings)


def prove_tristate_equivalent(liberty: Path, design: Path, top: str, mapped: Path, workdir: Path) -> None:
    """Prove with two SAT miters (undriven 0, undriven 1) that the mapped netlist drives every net,
    tri-state buses included, as the RTL does, and never enables two drivers of a bus where the RTL
    does not.

    Raises
    ------
    CheckError
        Naming the mapped netlist when SAT finds an input on which the two differ.
    ToolError
        On a yosys error or when the two proof results are not both printed.
    """
    for f in (liberty, design, mapped):
        if not Path(f).is_file():
            raise ToolError(f"{f}: missing")
    script = render(template_text("equiv_tristate.ys"), "equiv_tristate.ys", liberty=ys_path(Path(liberty).resolve()),
                    design=ys_path(Path(design).resolve()), mapped=ys_path(Path(mapped).resolve()), top=top)
    res = run_yosys(script, Path(workdir), name=f"equiv_{top}")
    chunks = res.log.split("Executing SAT pass")[1:]
    for what, chunk in zip(("undriven 0", "undriven 1"), chunks):
        if PROOF_FAIL in chunk:
            raise CheckError(f"{mapped} against {design} ({what}): not equivalent, SAT found a counterexample "
                             f"(see {res.script.with_suffix('.log')})")
    if len(chunks) != 2 or not all(PROOF_OK in c for c in chunks):
        raise ToolError(f"yosys {res.script}: not two SAT proof results for {mapped} against {design}")
