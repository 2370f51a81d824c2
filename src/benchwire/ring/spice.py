"""ngspice ring oscillator: deck from a template, instances from the subckt port line."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell, PgType
from ..errors import SpiceError
from ..kit import Kit
from ..characterize.flow import DEFAULT_CORNER, conditions
from ..characterize.tasks import Supply
from ..fsutil import read_text
from ..measure import format_time
from ..spice.runner import render, run_deck
from ..spice.netlist import subckt_ports_in as subckt_ports
from ..templates import packaged
from .freq import count_periods, ring_frequency

#: Supply node name in the deck.
SUPPLY_NODE = "vpwr"

_PG_NODE = {
    PgType.PRIMARY_POWER: SUPPLY_NODE,
    PgType.NWELL: SUPPLY_NODE,
    PgType.PRIMARY_GROUND: "0",
    PgType.PWELL: "0",
}


def template_text(name: str = "ring.sp") -> str:
    """Read a packaged ring deck template (``benchwire/ring/templates/<name>``)."""
    return packaged("ring", name)


def ring_instances(cell: Cell, ports: list[str], stages: int, source: str = "netlist") -> str:
    """Instance lines of an N-stage ring, connecting the subckt ports by name.

    Stage ``i`` takes node ``n<i>`` on its input and drives ``n<(i+1) mod N>``;
    power and n-well pins go to the supply node, ground and p-well pins to 0.

    Raises
    ------
    SpiceError
        Naming ``source`` when a port is neither a signal nor a power pin of the
        cell, or a pin of the cell is missing from the port list.
    """
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise SpiceError(f"{source}: ring needs a one-input one-output cell, {cell.name} is not")
    a, y = cell.inputs[0].name, cell.outputs[0].name
    pg = {p.name: _PG_NODE[p.pg_type] for p in cell.pg_pins}
    missing = [p for p in [a, y, *pg] if p not in ports]
    if missing:
        raise SpiceError(f"{source}: .subckt {cell.name} lacks port(s) {', '.join(missing)}")
    lines = []
    for i in range(stages):
        conn = {a: f"n{i}", y: f"n{(i + 1) % stages}", **pg}
        unknown = [p for p in ports if p not in conn]
        if unknown:
            raise SpiceError(f"{source}: .subckt {cell.name} port(s) {', '.join(unknown)} unknown to benchwire")
        lines.append(f"X{i} " + " ".join(conn[p] for p in ports) + f" {cell.name}")
    return "\n".join(lines)


def ring_deck(
    cell: Cell, netlist: Path, stages: int, models_line: str, tstop: float, tmax: float,
    supply: Supply,
) -> str:
    """Render the ring deck.

    Parameters
    ----------
    cell : Cell
        Inverting cell.
    netlist : Path
        Cell netlist; its text is inlined so that the deck hash covers it.
    stages : int
        Odd number of stages.
    models_line : str
        ``.include`` line of the model subset.
    tstop, tmax : float
        Simulated time and largest time step (s).
    supply : Supply
        Supply voltage (V) and temperature (degC) of the corner.
    """
    if stages < 3 or stages % 2 == 0:
        raise SpiceError(f"ring of {cell.name}: stages must be odd and >= 3, not {stages}")
    text = read_text(netlist, "cell netlist")
    ports = subckt_ports(text, cell.name, str(netlist))
    return render(
        template_text("ring.sp"),
        cell=cell.name,
        stages=stages,
        vdd=supply.vdd,
        temp=supply.temp,
        models=models_line,
        cell_netlist=text.strip(),
        cell_source=Path(netlist).name,
        instances=ring_instances(cell, ports, stages, str(netlist)),
        kick_node="n0",
        tstep=f"{tmax:.6g}",
        tstop=f"{tstop:.6g}",
        tmax=f"{tmax:.6g}",
    )


@dataclass(frozen=True)
class SpiceRing:
    """An ngspice ring measurement.

    Attributes
    ----------
    frequency : float
        Oscillation frequency (Hz) over the last ``periods`` periods.
    periods : int
        Periods averaged.
    tstop : float
        Simulated time of the run used (s).
    runs : int
        ngspice runs made (the first may have been too short).
    deck : Path
        Deck of the run used.
    """

    frequency: float
    periods: int
    tstop: float
    runs: int
    deck: Path


def spice_ring(
    kit: Kit,
    cell: Cell,
    netlist: Path,
    stages: int = 5,
    *,
    settle: int = 3,
    periods: int = 10,
    tstop: float = 6e-9,
    tmax: float = 1e-12,
    max_runs: int = 3,
    corner: str = DEFAULT_CORNER,
) -> SpiceRing:
    """Simulate an N-stage ring in ngspice and measure its frequency.

    The simulated time is sized by count: when a run holds fewer than
    ``settle + periods`` periods, the next run is long enough for that count
    (with a 30 % margin) at the period measured so far; at most ``max_runs`` runs.

    Parameters
    ----------
    kit : Kit
        Installed kit (models).
    cell : Cell
        Inverting cell.
    netlist : Path
        Cell netlist (extracted or plain).
    stages : int
        Odd number of stages.
    settle, periods : int
        Start-up periods discarded and periods measured.
    tstop : float
        Simulated time of the first run (s).
    tmax : float
        Largest time step (s).
    max_runs : int
        Bound on ngspice runs.
    corner : str
        Liberty corner; supply, temperature and models as for the characterisation.

    Raises
    ------
    SpiceError
        When ngspice fails or the ring does not reach the period count in ``max_runs`` runs.
    """
    _, cond = conditions(kit, corner)
    models = cond.models
    vth = cond.supply.vdd / 2
    for run in range(1, max_runs + 1):
        deck = ring_deck(cell, netlist, stages, models.line(), tstop, tmax, cond.supply)
        res = run_deck(deck, f"ring {cell.name} x{stages}")
        t, v = res.waves.get("time"), res.waves.get("v(n0)")
        if t is None or v is None:
            raise SpiceError(f"deck {res.deck}: no waves time, v(n0)")
        have = count_periods(t, v, vth)
        if have >= settle + periods:
            f = ring_frequency(t, v, vth, settle=settle, periods=periods)
            return SpiceRing(frequency=f, periods=periods, tstop=tstop, runs=run, deck=res.deck)
        if have >= 2:
            t_period = 1.0 / ring_frequency(t, v, vth, settle=0, periods=have)
            tstop = max(2 * tstop, 1.3 * (settle + periods + 1) * t_period)
        else:
            tstop *= 4
    raise SpiceError(
        f"deck {res.deck}: ring {cell.name} x{stages} has {have} periods after {max_runs} runs; "
        f"needs {settle + periods}: node n0 swung from {float(v.min()):.3g} V to {float(v.max()):.3g} V "
        f"around {vth:.3g} V in {format_time(float(t[-1]))}"
    )
