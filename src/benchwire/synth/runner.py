"""Yosys runner and the mapping of a small design onto a one-inverter library.

What ABC does with benchwire's library: ``abc -liberty <lib>`` parses the
library ("has 1 cells") and then stops with ``Library with only 1 cell
classes cannot be used.`` and yosys with ``ERROR: ABC script did not complete
successfully`` (yosys 0.69, exit status 1). ``-dont_use`` cannot help, since
it only removes cells. So benchwire maps without ``abc -liberty``: ``synth``
(whose internal ABC run optimises to yosys's own gates) leaves ``$_NOT_`` for
every inversion, a one-rule ``techmap`` replaces ``$_NOT_`` by the library
inverter, and :func:`map_design` fails when any other cell type is left, i.e.
when the design needs a function the library does not have.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell
from ..errors import CheckError, ToolError
from ..fsutil import write_atomic
from ..procs import child_setup
from ..templates import fill, packaged


@dataclass(frozen=True)
class YosysResult:
    """What one Yosys run printed.

    Attributes
    ----------
    script : Path
        The Yosys script run.
    log : str
        Standard output and error.
    """

    script: Path
    log: str


def template_text(name: str) -> str:
    """Read a packaged Yosys template (``benchwire/synth/templates/<name>``)."""
    return packaged("synth", name)


def render(template: str, name: str = "template", **params: object) -> str:
    """Fill a template; a missing placeholder is a ToolError naming it and the template."""
    return fill(template, f"yosys template {name}", ToolError, **params)


def ys_path(path: Path | str) -> str:
    """A path as a double-quoted Yosys script word."""
    text = str(path)
    if '"' in text or "\n" in text:
        raise ToolError(f"path {text!r} cannot be quoted for a yosys script")
    return f'"{text}"'


def run_yosys(script_text: str, workdir: Path, name: str = "script") -> YosysResult:
    """Write ``script_text`` to ``workdir/<name>.ys`` and run Yosys on it.

    Yosys runs with ``TMPDIR`` set to a fresh short folder under ``/tmp``
    (``/tmp/bwys<8 chars>``; ABC hangs with a long TMPDIR), removed after the
    run, so that the temporary folders ABC leaves behind on a failure go too.

    Parameters
    ----------
    script_text : str
        Complete Yosys script.
    workdir : Path
        Run folder and working directory.
    name : str
        Script base name, for the file and messages.

    Raises
    ------
    ToolError
        When yosys is missing, exits non-zero or prints an ``ERROR`` line; the
        message names the script, the error line and the line before it.
    """
    exe = shutil.which("yosys")
    if exe is None:
        raise ToolError("yosys is not on PATH")
    workdir = Path(workdir)
    script = write_atomic(workdir / f"{name}.ys", script_text)
    with tempfile.TemporaryDirectory(prefix="bwys", dir="/tmp") as tmp:
        proc = subprocess.run(
            [exe, "-s", script.name],
            cwd=workdir,
            env=dict(os.environ, TMPDIR=tmp),
            capture_output=True,
            text=True,
            check=False,
            stdin=subprocess.DEVNULL,
            preexec_fn=child_setup,
        )
    log = proc.stdout + proc.stderr
    write_atomic(workdir / f"{name}.log", log)
    lines = log.splitlines()
    for i, ln in enumerate(lines):
        if "ERROR" in ln:
            before = lines[i - 1].strip() if i else ""
            raise ToolError(f"yosys {script}: {ln.strip()!r} (after {before!r})")
    if proc.returncode != 0:
        tail = " | ".join(lines[-3:])
        raise ToolError(f"yosys {script}: exit status {proc.returncode}: {tail!r}")
    return YosysResult(script=script, log=log)


def parse_stat_json(text: str, source: str = "stat") -> dict[str, int]:
    """Cell counts by type of the whole design from ``stat -json`` output.

    Raises
    ------
    ToolError
        Naming ``source`` when the text is not a yosys stat report.
    """
    try:
        data = json.loads(text)
        counts = data["design"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as exc:
        raise ToolError(f"{source}: not a yosys stat -json report ({exc})") from None
    return {str(k): int(v) for k, v in counts.items()}


@dataclass(frozen=True)
class Mapping:
    """A design mapped onto the library.

    Attributes
    ----------
    cells : dict
        Cell type -> count in the mapped design.
    netlist : Path
        Mapped structural Verilog.
    """

    cells: dict
    netlist: Path


def map_design(liberty: Path, design: Path, top: str, cell: Cell, workdir: Path) -> Mapping:
    """Map ``design`` onto the one-inverter library ``liberty``.

    Parameters
    ----------
    liberty : Path
        Liberty file.
    design : Path
        Verilog source.
    top : str
        Top module.
    cell : Cell
        The library's inverter.
    workdir : Path
        Run folder.

    Raises
    ------
    ToolError
        On a yosys error.
    CheckError
        Naming the design when the mapped netlist holds any cell other than ``cell``
        or no cell at all.
    """
    workdir = Path(workdir)
    for f in (liberty, design):
        if not Path(f).is_file():
            raise ToolError(f"{f}: missing")
    rule = render(
        template_text("not_map.v"), "not_map.v", cell=cell.name, in_pin=cell.inputs[0].name, out_pin=cell.outputs[0].name
    )
    techmap = write_atomic(workdir / "not_map.v", rule)
    mapped = workdir / f"{top}_mapped.v"
    stat = workdir / f"{top}_stat.json"
    stat.unlink(missing_ok=True)
    script = render(
        template_text("map.ys"),
        "map.ys",
        liberty=ys_path(Path(liberty).resolve()),
        design=ys_path(Path(design).resolve()),
        top=top,
        techmap=ys_path(techmap.resolve()),
        mapped=ys_path(mapped.resolve()),
        stat_json=ys_path(stat.resolve()),
    )
    run_yosys(script, workdir, name=f"map_{top}")
    counts = parse_stat_json(stat.read_text(), str(stat))
    other = {k: v for k, v in counts.items() if k != cell.name}
    if other:
        raise CheckError(
            f"{design}: mapped onto {Path(liberty).name} still holds {other}; the library has only {cell.name}"
        )
    if not counts:
        raise CheckError(f"{design}: mapped design has no cells")
    return Mapping(cells=counts, netlist=mapped)


def abc_liberty(liberty: Path, design: Path, top: str, workdir: Path) -> YosysResult:
    """Run the standard ``abc -liberty`` mapping (fails on a one-cell library, see module notes)."""
    script = render(
        template_text("abc_liberty.ys"),
        "abc_liberty.ys",
        liberty=ys_path(Path(liberty).resolve()),
        design=ys_path(Path(design).resolve()),
        top=top,
    )
    return run_yosys(script, Path(workdir), name=f"abc_{top}")
