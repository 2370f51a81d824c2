"""OpenSTA times one input-to-output path of a netlist mapped by Yosys."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import ToolError
from ..liberty.header import read_header
from ..sta.reports import PathReport, parse_paths
from ..sta.runner import render, run_sta, tcl_path, template_text

_PORT_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def time_mapped(liberty: Path, netlist: Path, top: str, from_port: str, to_port: str,
                transition: float, load: float, workdir: Path) -> PathReport:
    """Link a mapped netlist in OpenSTA and report the longest path ``from_port`` -> ``to_port``.

    Parameters
    ----------
    liberty : Path
        Liberty file; its header gives the time and capacitance units.
    netlist : Path
        Structural Verilog written by yosys.
    top : str
        Top module.
    from_port, to_port : str
        Scalar input and output ports.
    transition : float
        Transition of every input (s), set in the Liberty's time unit.
    load : float
        Load on every output (F), set in the Liberty's capacitance unit.
    workdir : Path
        Run folder (script and log).

    Returns
    -------
    PathReport
        The path, in SI units.

    Raises
    ------
    ToolError
        On any OpenSTA warning or error, or when the report is not one path
        from ``from_port`` to ``to_port``.
    """
    for port in (from_port, to_port, top):
        if not _PORT_RE.match(port):
            raise ToolError(f"{netlist}: {port!r} is not a plain port or module name")
    h = read_header(liberty)
    script = render(
        template_text("mapped.tcl"), "mapped.tcl",
        liberty=tcl_path(Path(liberty).resolve()), verilog=tcl_path(Path(netlist).resolve()), top=top,
        from_port=from_port, to_port=to_port,
        transition=f"{transition / h.time_scale:.9g}", load=f"{load / h.cap_scale:.9g}", digits=6,
    )
    res = run_sta(script, Path(workdir), name=f"time_{top}")
    paths = parse_paths(res.stdout, h.time_scale, h.cap_scale, source=str(res.script))
    if len(paths) != 1:
        raise ToolError(f"{res.script}: expected one path {from_port} -> {to_port}, got {len(paths)}")
    p = paths[0]
    if p.startpoint != from_port or p.endpoint != to_port:
        raise ToolError(f"{res.script}: path runs {p.startpoint} -> {p.endpoint}, not {from_port} -> {to_port}")
    return p
