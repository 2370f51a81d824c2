"""ngspice times the chain: one transient of the cells' netlists, a rising then a falling input ramp."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..cells import PgType, get_cell
from ..characterize.flow import DEFAULT_CORNER, conditions
from ..characterize.tasks import Supply
from ..errors import CheckError, SpiceError
from ..fsutil import read_text
from ..kit import Kit
from ..measure import Edge, Thresholds, delay, format_time, transition
from ..spice.netlist import subckt_ports_in
from ..spice.runner import render, run_deck
from ..templates import packaged
from .chain import CHAIN, Chain, inverting, resolve

#: Supply node name in the deck.
SUPPLY_NODE = "vpwr"
#: Start of the first (rising) input ramp (s): the operating point settles first.
T_START = 100e-12
#: Time each input level is held after its ramp (s); the output must have settled by then.
HOLD = 2e-9
#: Largest time step (s).
TMAX = 0.5e-12
#: An output counts as settled within this fraction of the supply from its rail.
SETTLED = 0.02

_PG_NODE = {
    PgType.PRIMARY_POWER: SUPPLY_NODE,
    PgType.NWELL: SUPPLY_NODE,
    PgType.PRIMARY_GROUND: "0",
    PgType.PWELL: "0",
}
_TIE_NODE = {1: SUPPLY_NODE, 0: "0"}


def template_text(name: str = "path.sp") -> str:
    """Read a packaged path deck template (``benchwire/path/templates/<name>``)."""
    return packaged("path", name)


@dataclass(frozen=True)
class Window:
    """Input waveform timing (s).

    Attributes
    ----------
    rise_start, rise_end : float
        The rising ramp.
    fall_start, fall_end : float
        The falling ramp.
    tstop : float
        End of the simulation.
    """

    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    tstop: float

    def pwl(self, vdd: float) -> str:
        """PWL points (s, V) of the input source."""
        pts = [(0.0, 0.0), (self.rise_start, 0.0), (self.rise_end, vdd), (self.fall_start, vdd),
               (self.fall_end, 0.0)]
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def input_window(tr: float, th: Thresholds, t_start: float = T_START, hold: float = HOLD) -> Window:
    """The two input ramps for a table transition ``tr`` (s): full swing ``tr * derate / (upper - lower)``."""
    r = th.ramp_time(tr, Edge.RISE)
    f = th.ramp_time(tr, Edge.FALL)
    rise_end = t_start + r
    fall_start = rise_end + hold
    fall_end = fall_start + f
    return Window(t_start, rise_end, fall_start, fall_end, fall_end + hold)


def _line(inst: str, cell: str, ports: list[str], conn: dict[str, str], source: str) -> str:
    unknown = [p for p in ports if p not in conn]
    if unknown:
        raise SpiceError(f"{source}: .subckt {cell} port(s) {', '.join(unknown)} unknown to benchwire")
    missing = [p for p in conn if p not in ports]
    if missing:
        raise SpiceError(f"{source}: .subckt {cell} lacks port(s) {', '.join(missing)}")
    return f"X{inst} " + " ".join(conn[p] for p in ports) + f" {cell}"


def chain_instances(chain: Chain, ports: dict[str, list[str]], sources: dict[str, str] | None = None) -> str:
    """Instance lines of the chain and its loads, connecting the subckt ports by name.

    Parameters
    ----------
    chain : Chain
    ports : dict
        Cell name -> subckt port names in order.
    sources : dict, optional
        Cell name -> netlist file name, for messages.

    Raises
    ------
    SpiceError
        Naming the netlist when a subckt lacks a pin of the cell or has a port
        that is neither a signal nor a power pin of it.
    """
    sources = sources or {}
    lines = []

    def pg(cell):
        return {p.name: _PG_NODE[p.pg_type] for p in cell.pg_pins}

    def ports_of(name):
        if name not in ports:
            raise SpiceError(f"path chain: no netlist for {name}")
        return ports[name]

    for i, r in enumerate(resolve(chain)):
        conn = {r.in_pin: chain.net(i).lower(), r.out_pin: chain.net(i + 1).lower(), **pg(r.cell)}
        conn.update({p: _TIE_NODE[v] for p, v in r.ties.items()})
        lines.append(_line(r.inst, r.cell.name, ports_of(r.cell.name), conn, sources.get(r.cell.name, r.cell.name)))
    load = get_cell(chain.load_cell)
    for name, k in chain.loads():
        conn = {load.inputs[0].name: chain.net(k).lower(), load.outputs[0].name: f"{name}_y", **pg(load)}
        lines.append(_line(name, load.name, ports_of(load.name), conn, sources.get(load.name, load.name)))
    return "\n".join(lines)


def path_deck(chain: Chain, netlists: dict[str, Path], models_line: str, supply: Supply, window: Window,
              tr: float, load: float, tmax: float = TMAX) -> str:
    """Render the path deck.

    Parameters
    ----------
    chain : Chain
    netlists : dict
        Cell name -> netlist file (``.include``-d by absolute path, so the
        deck's cache key covers its content).
    models_line : str
        ``.include`` line of the model subset.
    supply : Supply
        Supply voltage (V) and temperature (degC).
    window : Window
        Input ramps and stop time (s).
    tr : float
        Input table transition (s), quoted in the deck's comment.
    load : float
        Output capacitor (F).
    tmax : float
        Largest time step (s).

    Raises
    ------
    BenchwireError
        Naming the netlist when it is missing, unreadable or lacks the subckt.
    """
    ports, includes = {}, []
    for name in chain.cells:
        if name not in netlists:
            raise SpiceError(f"path chain: no netlist for {name}")
        path = Path(netlists[name]).resolve()
        ports[name] = subckt_ports_in(read_text(path, "cell netlist"), name, str(path))
        includes.append(f'.include "{path}"')
    return render(
        template_text("path.sp"),
        top=chain.top,
        stages=len(chain.stages),
        vdd=supply.vdd,
        temp=supply.temp,
        models=models_line,
        includes="\n".join(includes),
        instances=chain_instances(chain, ports, {n: str(p) for n, p in netlists.items()}),
        in_node=chain.in_port.lower(),
        out_node=chain.out_port.lower(),
        pwl=window.pwl(supply.vdd),
        transition=f"{tr:.6g}",
        load=f"{load:.6g}",
        probes=" ".join(f"v({chain.net(k).lower()})" for k in range(len(chain.stages) + 1)),
        tstep=f"{tmax:.6g}",
        tstop=f"{window.tstop:.6g}",
        tmax=f"{tmax:.6g}",
    )


@dataclass(frozen=True)
class SpiceEdge:
    """ngspice timing of the chain for one input edge.

    Attributes
    ----------
    in_edge, out_edge : Edge
    delay : float
        Input delay trip point to output delay trip point (s).
    out_transition : float
        Output table transition (s).
    stage_delays : tuple of float
        Delay of each stage, its input's trip point to its output's (s); empty when not measured.
    """

    in_edge: Edge
    out_edge: Edge
    delay: float
    out_transition: float
    stage_delays: tuple[float, ...] = ()


def _settled(t: np.ndarray, v: np.ndarray, at: float, high: bool, vdd: float, node: str = "output") -> None:
    level = float(np.interp(at, t, v))
    ok = level > (1 - SETTLED) * vdd if high else level < SETTLED * vdd
    if not ok:
        raise CheckError(f"{node} at {level:.3f} V at {format_time(at)}, not settled {'high' if high else 'low'}")


def measure_path(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, vdd: float, th: Thresholds,
                 window: Window, invert: bool, nodes: tuple[str, str] = ("input", "output")) -> dict[Edge, SpiceEdge]:
    """Delay and output transition of the chain for the rising and the falling input ramp.

    Parameters
    ----------
    t, vin, vout : ndarray
        Time (s), input and output voltage (V).
    vdd : float
        Supply (V).
    th : Thresholds
        Trip points.
    window : Window
        Input ramp timing (s).
    invert : bool
        True when the output edge is opposite to the input edge.
    nodes : tuple of str
        Names of the input and the output waveform, for the errors.

    Raises
    ------
    CheckError
        When a crossing is missing or the output has not settled before the
        next ramp or the end; names the node.
    """
    out = {}
    for in_edge, start, settle_at in ((Edge.RISE, window.rise_start, window.fall_start),
                                      (Edge.FALL, window.fall_start, window.tstop)):
        out_edge = in_edge.opposite if invert else in_edge
        _settled(t, vout, start, out_edge is Edge.FALL, vdd, nodes[1])
        _settled(t, vout, settle_at, out_edge is Edge.RISE, vdd, nodes[1])
        d = delay(t, vin, vout, vdd, in_edge, out_edge, th, after=start, nodes=nodes)
        s = transition(t, vout, vdd, out_edge, th, after=start, node=nodes[1])
        out[in_edge] = SpiceEdge(in_edge, out_edge, d, s)
    return out


def stage_delays(t: np.ndarray, nets: list[np.ndarray], vdd: float, th: Thresholds, in_edge: Edge,
                 senses: list[bool], after: float, names: list[str] | None = None) -> tuple[float, ...]:
    """Delay of each stage (s) from the waveforms of the chain's nets.

    Parameters
    ----------
    t : ndarray
        Time (s).
    nets : list of ndarray
        Voltages (V) of net 0 (input) to net N (output).
    vdd : float
        Supply (V).
    th : Thresholds
        Trip points.
    in_edge : Edge
        Edge at net 0.
    senses : list of bool
        Per stage, True when it inverts.
    after : float
        Start of the input ramp (s).
    names : list of str, optional
        Net names, for the errors (``net 0`` ... by default).

    Raises
    ------
    CheckError
        When a net does not cross its trip point; names the net.
    """
    if len(nets) != len(senses) + 1:
        raise ValueError(f"{len(nets)} nets for {len(senses)} stages")
    names = list(names) if names is not None else [f"net {k}" for k in range(len(nets))]
    out, edge = [], in_edge
    for k, inv in enumerate(senses):
        nxt = edge.opposite if inv else edge
        out.append(delay(t, nets[k], nets[k + 1], vdd, edge, nxt, th, after=after, nodes=(names[k], names[k + 1])))
        edge = nxt
    return tuple(out)


@dataclass(frozen=True)
class SpicePath:
    """The chain's ngspice timing.

    Attributes
    ----------
    edges : dict
        Input edge -> :class:`SpiceEdge`.
    deck : Path
        Deck run (in the cache).
    """

    edges: dict
    deck: Path


def spice_path(kit: Kit, netlists: dict[str, Path], tr: float, load: float, chain: Chain = CHAIN,
               corner: str = DEFAULT_CORNER) -> SpicePath:
    """Simulate the chain in ngspice and measure both input edges.

    Parameters
    ----------
    kit : Kit
        Installed kit (models, and the header giving supply, temperature and trip points).
    netlists : dict
        Cell name -> netlist of every cell of the chain and of its load cell.
    tr : float
        Input table transition (s).
    load : float
        Output capacitor (F).
    chain : Chain
    corner : str
        Liberty corner.

    Raises
    ------
    SpiceError
        When ngspice fails, or a measurement fails; names the deck.
    """
    _, cond = conditions(kit, corner)
    window = input_window(tr, cond.thresholds)
    deck = path_deck(chain, netlists, cond.models.line(), cond.supply, window, tr, load)
    res = run_deck(deck, f"path {chain.top}")
    t, vin, vout = (res.waves.get(k) for k in ("time", f"v({chain.in_port.lower()})", f"v({chain.out_port.lower()})"))
    if t is None or vin is None or vout is None:
        raise SpiceError(f"deck {res.deck}: waves time, v({chain.in_port}), v({chain.out_port}) missing")
    nets = [res.waves.get(f"v({chain.net(k).lower()})") for k in range(len(chain.stages) + 1)]
    if any(v is None for v in nets):
        raise SpiceError(f"deck {res.deck}: a chain net's waveform is missing")
    senses = [r.inverting for r in resolve(chain)]
    names = [f"net {chain.net(k).lower()}" for k in range(len(chain.stages) + 1)]
    try:
        edges = measure_path(t, vin, vout, cond.supply.vdd, cond.thresholds, window, inverting(chain),
                             nodes=(f"input {chain.in_port.lower()}", f"output {chain.out_port.lower()}"))
        starts = {Edge.RISE: window.rise_start, Edge.FALL: window.fall_start}
        edges = {e: replace(m, stage_delays=stage_delays(t, nets, cond.supply.vdd, cond.thresholds, e, senses,
                                                         starts[e], names))
                 for e, m in edges.items()}
    except CheckError as exc:
        raise SpiceError(f"deck {res.deck}: {exc}") from None
    return SpicePath(edges=edges, deck=res.deck)
