"""Yosys runner: map a design with ``abc -liberty``, prove the mapping, check the library's functions.

The mapping is the standard one: ``synth`` then ``abc -liberty <lib>``, with no
techmap. ABC needs a buffer in the library: on a library without one (yosys
0.69) it stops with ``ERROR: ABC failed with status B`` and nothing else in the
yosys log (ABC itself only warns "genlib library reader cannot detect the
buffer gate" and then crashes in ``&nf``). :func:`map_design` therefore checks
the library for a buffer first and names the file when there is none.

The mapped netlist is proved equal to the RTL with a SAT miter
(:func:`prove_equivalent`): the library is read with ``read_liberty`` *without*
``-lib`` so that every cell is a module holding its Liberty ``function``. That each
cell is read as its declared logic is proved in :mod:`benchwire.synth.functions`; a
design with tri-state buses is mapped and proved by :mod:`benchwire.synth.tristate`.
"""
from __future__ import annotations

import json
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import procs
from ..errors import BenchwireError, CheckError, ToolError
from ..fsutil import read_text, write_atomic
from ..logic import parse_function
from ..templates import fill, packaged

#: What yosys prints when a SAT proof holds (``sat -prove-asserts`` without ``-verify``).
PROOF_OK = "SAT proof finished - no model found: SUCCESS!"
#: What yosys prints when a SAT proof finds a counterexample.
PROOF_FAIL = "SAT proof finished - model found: FAIL!"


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
    run, so that the temporary folders and the merged-library cache ABC leaves
    behind go too.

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
        proc = procs.run([exe, "-s", script.name], cwd=workdir, env=dict(os.environ, TMPDIR=tmp))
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


# ---------------------------------------------------------------- the library's logic


@dataclass(frozen=True)
class LibCell:
    """Logic of one single-output Liberty cell.

    Attributes
    ----------
    name : str
        Cell name.
    inputs : tuple of str
        Input pin names, in file order.
    output : str
        Output pin name.
    function : str
        The output's Liberty ``function``.
    three_state : str or None
        The output's Liberty ``three_state`` (the inputs' condition for high impedance), when it has one.
    """

    name: str
    inputs: tuple[str, ...]
    output: str
    function: str
    three_state: str | None = None

    def truth_table(self) -> tuple[int, ...]:
        """Output for every input combination, inputs counted in binary (first input most significant)."""
        f = parse_function(self.function)
        n = len(self.inputs)
        return tuple(f.eval({p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(self.inputs)}) for k in range(2 ** n))

    @property
    def kind(self) -> str:
        """``"buffer"``, ``"inverter"``, ``"nand2"``, ``"nor2"`` or ``"other"``, from the
        truth table; ``"three_state"`` for an output with a ``three_state`` condition (ABC takes no
        such cell for a buffer: a library whose only copying cell is three-state fails as one without
        a buffer)."""
        if self.three_state:
            return "three_state"
        return _KINDS.get(self.truth_table(), "other")

    @property
    def is_buffer(self) -> bool:
        """True for one input whose value the output copies."""
        return self.kind == "buffer"


_KINDS = {(0, 1): "buffer", (1, 0): "inverter", (1, 1, 1, 0): "nand2", (1, 0, 0, 0): "nor2"}


def library_logic(liberty: Path) -> dict[str, LibCell]:
    """Cells of a Liberty file that have one output with a ``function``, by name.

    Raises
    ------
    ToolError
        Naming the file when it cannot be read or parsed, or a function cannot be read.
    """
    text = read_text(liberty, "Liberty", ToolError)
    try:
        lib = parse_liberty(text)
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        raise ToolError(f"{liberty}: malformed Liberty: {exc}") from None
    out: dict[str, LibCell] = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        ins, outs = [], []
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            direction = str(pin["direction"]).strip('"')
            if direction == "input":
                ins.append(pname)
            elif direction == "output" and pin["function"] is not None:
                tri = pin["three_state"]
                outs.append((pname, str(pin["function"]).strip('"'), None if tri is None else str(tri).strip('"')))
        if len(outs) == 1:
            try:
                for f in outs[0][1:]:
                    if f is not None:
                        parse_function(f)
            except BenchwireError as exc:
                raise ToolError(f"{liberty}: cell {name}: {exc}") from None
            out[name] = LibCell(name, tuple(ins), *outs[0])
    return out


def check_proof(log: str, what: str, script: Path) -> None:
    """Raise CheckError unless every SAT proof in ``log`` held."""
    if PROOF_FAIL in log:
        raise CheckError(f"{what}: not equivalent, SAT found a counterexample (see {script.with_suffix('.log')})")
    if PROOF_OK not in log:
        raise ToolError(f"yosys {script}: no SAT proof result for {what}")


# ---------------------------------------------------------------- mapping


@dataclass(frozen=True)
class Mapping:
    """A design mapped onto the library.

    Attributes
    ----------
    cells : dict
        Cell type -> count in the mapped design.
    netlist : Path
        Mapped structural Verilog.
    log : Path
        Yosys log of the mapping.
    """

    cells: dict
    netlist: Path
    log: Path


def map_script(liberty: Path, design: Path, top: str, mapped: Path, stat_json: Path) -> str:
    """The mapping script: ``synth``, ``abc -liberty``, ``check -assert``, ``stat``, ``write_verilog``."""
    return render(
        template_text("map.ys"),
        "map.ys",
        liberty=ys_path(Path(liberty).resolve()),
        design=ys_path(Path(design).resolve()),
        top=top,
        mapped=ys_path(Path(mapped).resolve()),
        stat_json=ys_path(Path(stat_json).resolve()),
    )


def map_design(liberty: Path, design: Path, top: str, workdir: Path) -> Mapping:
    """Map ``design`` onto ``liberty`` with ``synth; abc -liberty``.

    Parameters
    ----------
    liberty : Path
        Liberty file.
    design : Path
        Verilog source.
    top : str
        Top module.
    workdir : Path
        Run folder (script, log, ``<top>_mapped.v``, ``<top>_stat.json``).

    Raises
    ------
    ToolError
        When a file is missing, the library has no buffer (ABC crashes without
        one), or yosys fails (``check -assert`` included).
    CheckError
        Naming the design when the mapped netlist holds a cell the library does
        not have (a yosys internal gate) or no cell at all.
    """
    workdir = Path(workdir)
    for f in (liberty, design):
        if not Path(f).is_file():
            raise ToolError(f"{f}: missing")
    logic = library_logic(liberty)
    if not any(c.is_buffer for c in logic.values()):
        raise ToolError(
            f"{liberty}: the library has no buffer cell (one input, function equal to it); "
            "yosys abc -liberty cannot map onto it (ABC fails with status B)"
        )
    mapped = workdir / f"{top}_mapped.v"
    stat = workdir / f"{top}_stat.json"
    stat.unlink(missing_ok=True)
    res = run_yosys(map_script(liberty, design, top, mapped, stat), workdir, name=f"map_{top}")
    counts = parse_stat_json(read_text(stat, "yosys stat", ToolError), str(stat))
    other = {k: v for k, v in counts.items() if k not in logic}
    if other:
        raise CheckError(f"{design}: mapped onto {Path(liberty).name} still holds {other}, not library cells")
    if not counts:
        raise CheckError(f"{design}: mapped design has no cells")
    return Mapping(cells=counts, netlist=mapped, log=res.script.with_suffix(".log"))


def prove_equivalent(liberty: Path, design: Path, top: str, mapped: Path, workdir: Path) -> None:
    """Prove with a SAT miter that the mapped netlist computes what the RTL does.

    Raises
    ------
    CheckError
        Naming the mapped netlist when SAT finds an input on which the two differ.
    ToolError
        On a yosys error or when no proof result is printed.
    """
    for f in (liberty, design, mapped):
        if not Path(f).is_file():
            raise ToolError(f"{f}: missing")
    script = render(
        template_text("equiv.ys"),
        "equiv.ys",
        liberty=ys_path(Path(liberty).resolve()),
        design=ys_path(Path(design).resolve()),
        mapped=ys_path(Path(mapped).resolve()),
        top=top,
    )
    res = run_yosys(script, Path(workdir), name=f"equiv_{top}")
    check_proof(res.log, f"{mapped} against {design}", res.script)

