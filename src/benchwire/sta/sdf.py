"""OpenSTA reads a Liberty and the (opened) ring netlist, writes SDF and reads it back."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell
from ..errors import CheckError
from ..fsutil import write_atomic
from .netlist import ring_open_verilog
from .reports import NS, parse_annotated_delay, parse_sdf_iopaths
from .runner import render, run_sta, tcl_path, template_text


@dataclass(frozen=True)
class SdfCheck:
    """Result of the SDF round trip.

    Attributes
    ----------
    sdf : Path
        SDF file written by OpenSTA.
    iopaths : dict
        ``(instance, from, to) -> (rise, fall)`` delays (s) read from the SDF.
    annotated : dict
        ``report_annotated_delay`` rows after ``read_sdf``: (total, annotated, not annotated).
    """

    sdf: Path
    iopaths: dict
    annotated: dict


def ring_sdf_roundtrip(
    liberty: Path,
    cell: Cell,
    workdir: Path,
    stages: int = 5,
    rise_slew: float = 50e-12,
    fall_slew: float = 50e-12,
) -> SdfCheck:
    """Write the opened ring's SDF with OpenSTA, read it back, check it.

    Parameters
    ----------
    liberty : Path
        Liberty file.
    cell : Cell
        One-input inverting cell.
    workdir : Path
        Run folder.
    stages : int
        Ring length N.
    rise_slew, fall_slew : float
        Input transitions at the opening (s).

    Raises
    ------
    ToolError
        On any OpenSTA warning or error.
    CheckError
        When an arc is not annotated back or a stage has a non-positive SDF delay.
    """
    workdir = Path(workdir)
    a, y = cell.inputs[0].name, cell.outputs[0].name
    top = f"ring{stages}_open"
    verilog = write_atomic(workdir / f"{top}.v", ring_open_verilog(cell.name, stages, top, a, y))
    sdf = workdir / f"{top}.sdf"
    script = render(
        template_text("ring_sdf.tcl"),
        "ring_sdf.tcl",
        liberty=tcl_path(Path(liberty).resolve()),
        verilog=tcl_path(verilog.resolve()),
        top=top,
        rise_slew_ns=f"{rise_slew / NS:.9f}",
        fall_slew_ns=f"{fall_slew / NS:.9f}",
        sdf=tcl_path(sdf.resolve()),
    )
    res = run_sta(script, workdir, name="ring_sdf")
    annotated = parse_annotated_delay(res.stdout, str(res.script))
    total, done, missing = annotated["total"]
    if missing or done != total or total == 0:
        raise CheckError(f"{sdf}: read_sdf annotated {done} of {total} arcs")
    iopaths = parse_sdf_iopaths(sdf.read_text(), str(sdf))
    check_iopaths(iopaths, [f"x{i}" for i in range(stages)] + ["xload"], a, y, str(sdf))
    return SdfCheck(sdf=sdf, iopaths=iopaths, annotated=annotated)


# Every stage's IOPATH is there and its least delay (rise or fall) is positive.
def check_iopaths(iopaths: dict, instances: list[str], a: str, y: str, source: str) -> None:
    """Check the IOPATH ``a -> y`` of each instance read from an SDF (pure).

    Parameters
    ----------
    iopaths : dict
        ``(instance, from, to) -> (rise, fall)`` delays (s), as :func:`parse_sdf_iopaths` reads them.
    instances : list of str
        Instances that must have the IOPATH.
    a, y : str
        Input and output pin.
    source : str
        The SDF file, named in the error.

    Raises
    ------
    CheckError
        Naming ``source`` when an instance has no such IOPATH, or the lesser of its rise and
        fall delays is not positive.
    """
    for inst in instances:
        key = (inst, a, y)
        if key not in iopaths:
            raise CheckError(f"{source}: no IOPATH {a} -> {y} for {inst}")
        if min(iopaths[key]) <= 0:
            raise CheckError(f"{source}: IOPATH {a} -> {y} of {inst} is {iopaths[key]} s, not positive")
