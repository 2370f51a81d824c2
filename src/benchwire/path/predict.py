"""OpenSTA delay of the chain from its input port to its output port, for both input edges."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..fsutil import write_atomic
from ..liberty.header import read_header
from ..measure import Edge
from ..sta.reports import PathReport, parse_paths
from ..sta.runner import render, run_sta, tcl_path, template_text
from .chain import CHAIN, Chain, chain_verilog, resolve


@dataclass(frozen=True)
class StaEdge:
    """OpenSTA timing of the chain for one input edge.

    Attributes
    ----------
    in_edge, out_edge : Edge
    delay : float
        Input port to output port delay (s).
    out_transition : float
        Transition at the output port (s).
    stage_delays : tuple of float
        Delay of each stage ``x0 .. x<N-1>`` (s).
    """

    in_edge: Edge
    out_edge: Edge
    delay: float
    out_transition: float
    stage_delays: tuple[float, ...]


def edge_timing(path: PathReport, chain: Chain, source: str = "report") -> StaEdge:
    """The chain's timing from one parsed ``report_checks`` path.

    Raises
    ------
    ToolError
        Naming ``source`` when the path does not start at the input port,
        end at the output port and pass every stage in order.
    """
    stages = resolve(chain)
    if path.startpoint != chain.in_port or path.endpoint != chain.out_port:
        raise ToolError(f"{source}: path {path.startpoint} -> {path.endpoint}, "
                        f"not {chain.in_port} -> {chain.out_port}")
    try:
        start, end = path.point(chain.in_port), path.point(chain.out_port)
        through = [path.point(f"{r.inst}/{r.out_pin}") for r in stages]
    except KeyError as exc:
        raise ToolError(f"{source}: {exc.args[0]}") from None
    pins = [p.pin for p in path.points if not p.description.startswith("input external delay")]
    if pins != [chain.in_port, *(f"{r.inst}/{r.out_pin}" for r in stages), chain.out_port]:
        raise ToolError(f"{source}: path runs through {pins}, not the chain's stages in order")
    if end.slew is None:
        raise ToolError(f"{source}: no slew at {chain.out_port}")
    return StaEdge(
        in_edge=Edge(start.edge),
        out_edge=Edge(end.edge),
        delay=end.time - start.time,
        out_transition=end.slew,
        stage_delays=tuple(p.delay for p in through),
    )


def sta_path(liberty: Path, workdir: Path, transition: float, load: float,
             chain: Chain = CHAIN) -> dict[Edge, StaEdge]:
    """Time the chain with OpenSTA for a rising and a falling input.

    Parameters
    ----------
    liberty : Path
        Liberty file holding every cell of the chain; its header gives the units.
    workdir : Path
        Run folder for the netlist, script and log.
    transition : float
        Input port transition (s), Liberty's measure (threshold to threshold / slew derate).
    load : float
        Capacitance on the output port (F).
    chain : Chain

    Returns
    -------
    dict
        Input edge -> :class:`StaEdge`.

    Raises
    ------
    ToolError
        On any OpenSTA warning or error, or a report that is not the two chain paths.
    """
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise ToolError(f"{liberty}: Liberty file missing")
    h = read_header(liberty)
    workdir = Path(workdir)
    verilog = write_atomic(workdir / f"{chain.top}.v", chain_verilog(chain))
    script = render(
        template_text("path.tcl"), "path.tcl",
        liberty=tcl_path(liberty), verilog=tcl_path(verilog.resolve()), top=chain.top,
        in_port=chain.in_port, out_port=chain.out_port,
        transition=f"{transition / h.time_scale:.9g}", load=f"{load / h.cap_scale:.9g}", digits=6,
    )
    res = run_sta(script, workdir, name="path")
    paths = parse_paths(res.stdout, h.time_scale, h.cap_scale, source=str(res.script))
    if len(paths) != 2:
        raise ToolError(f"{res.script}: expected 2 paths (rise and fall from {chain.in_port}), got {len(paths)}")
    out = {}
    for p in paths:
        e = edge_timing(p, chain, str(res.script))
        out[e.in_edge] = e
    if set(out) != {Edge.RISE, Edge.FALL}:
        raise ToolError(f"{res.script}: paths for input edges {sorted(e.value for e in out)}, need rise and fall")
    return out
