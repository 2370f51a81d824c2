"""One ngspice run per task: render the arc deck, run it, measure delay, transition and charge."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import CheckError, SpiceError
from ..measure import Edge, Thresholds, charge, crossing_time, current_release, delay, format_time, transition
from ..pool import run_pool
from ..spice.models import ModelSet
from ..spice.netlist import subckt_ports
from ..spice.runner import render, run_deck, template_text

#: Start of the input ramp (s): lets the operating point settle first.
T_START = 20e-12
#: Pull-up resistance bound (ohm) used only to size the simulated window.
R_WINDOW = 25e3
#: The three-state disable criterion: the output is held at the rail opposite its driven level by an
#: ideal source, and the disable delay runs from the enable input's trip point to the current through
#: that source, in the direction the cell drove it, falling for the last time through this fraction of
#: its value before the edge (the driver's on-current): after it, the disabled cell fights whatever
#: drives the bus next with less than a tenth of its drive. Chosen by the disable study
#: (reports/cells.md): with the current's magnitude instead, the enable edges coupling onto the held
#: output make the delay step by 130-150 ps at some transition for every fraction from 0.8 down; in
#: the drive's direction the nearest step to 0.1 is at 0.025, a factor 4 away.
DISABLE_FRACTION = 0.1
#: How long a disable run goes on after the end of the enable input's ramp (s); the current must have
#: stayed below the fraction over the last 0.2 ns of it (the run checks it did).
DISABLE_TAIL = 1e-9

#: Timing types of the arcs a task may belong to (Liberty's names).
COMBINATIONAL, ENABLE, DISABLE = "combinational", "three_state_enable", "three_state_disable"


@dataclass(frozen=True)
class Supply:
    """Supply voltage (V) and temperature (degC) of an operating condition."""

    vdd: float
    temp: float


@dataclass(frozen=True)
class ArcTask:
    """One point of one arc: a single ngspice transient.

    Attributes
    ----------
    cell : str
        Subcircuit name.
    netlist : str
        Path of the cell netlist.
    related_pin, pin : str
        Input and output pins.
    in_edge, out_edge : Edge
        Input and output transitions.
    transition : float
        Input table transition (s).
    load : float
        Output load (F).
    side_inputs : tuple
        (pin, level 0/1) of the other inputs.
    kind : str
        Timing type of the arc: ``combinational``; ``three_state_enable`` (the output starts at the
        rail opposite ``out_edge``, released by the enable input: ``.ic``); ``three_state_disable``
        (the output held at the rail opposite its driven level, ``load`` unused, the delay by
        :data:`DISABLE_FRACTION`).
    """

    cell: str
    netlist: str
    related_pin: str
    pin: str
    in_edge: Edge
    out_edge: Edge
    transition: float
    load: float
    supply: Supply
    thresholds: Thresholds
    models: ModelSet
    side_inputs: tuple[tuple[str, int], ...] = ()
    reltol: float = 1e-4
    kind: str = COMBINATIONAL

    @property
    def name(self) -> str:
        kind = "" if self.kind == COMBINATIONAL else f"{self.kind}:"
        side = "".join(f":{p}={lvl}" for p, lvl in self.side_inputs)
        return (
            f"{self.cell}:{kind}{self.related_pin}{self.in_edge.value}->{self.pin}{self.out_edge.value}"
            f":tr={self.transition:.4g}:load={self.load:.4g}{side}"
        )


@dataclass(frozen=True)
class ArcPoint:
    """Measured values of one task (SI units).

    Attributes
    ----------
    delay : float
        Input to output delay trip points (s); for a disable task, the input's trip point to the
        driver current's fall to :data:`DISABLE_FRACTION` of its on-value.
    transition : float or None
        Output table transition (s); for a disable task (whose output is held and does not move), the
        time the drive current takes on its last fall from the upper to the lower slew trip point of
        its on-value, over the slew derate: how fast the cell lets go of the output.
    input_charge : float
        Charge delivered into the input pin over the run (C).
    cached : bool
        True when the ngspice result came from the cache.
    out_change : float
        Output voltage at the end of the run minus at its start (V): the
        direction the output actually moved.
    netlist_sha : str
        SHA-256 of the cell netlist as this run read it (its snapshot).
    """

    task: ArcTask
    delay: float
    transition: float | None
    input_charge: float
    cached: bool = False
    out_change: float = 0.0
    netlist_sha: str = ""


#: The run stops once the output is within this fraction of the supply of its final rail, after
#: the ramp: every trip point lies before that, and run_task's settled check (2 %) still holds.
SETTLED = 0.01


def ramp_window(task: ArcTask) -> tuple[float, float, float, float]:
    """(t_end of ramp, tstop, tstep, tmax) in s, sized from the transition and the load.

    ``tmax`` bounds every step of the run, ramp and output transition alike. The
    run itself ends as soon as the output has settled (see :data:`SETTLED`), so
    ``tstop``, sized for the weakest pull-up, only bounds a run that never does:
    the steps up to the stop are the same as in a run to ``tstop``.
    """
    ramp = task.thresholds.ramp_time(task.transition, task.in_edge)
    t_end = T_START + ramp
    settle = 6.0 * R_WINDOW * (task.load + 5e-15) + 200e-12
    tstop = t_end + settle
    tmax = min(max(ramp / 50.0, 0.2e-12), 2e-12, settle / 200.0)
    return t_end, tstop, tmax, tmax


def render_arc_deck(task: ArcTask) -> str:
    """The arc deck of ``task`` as text, from ``templates/arc_tran.sp``."""
    ports = subckt_ports(Path(task.netlist), task.cell)
    nodes = {p: p.lower() for p in ports}
    pins = {p.upper() for p in ports}
    for need in (task.related_pin, task.pin, *(p for p, _ in task.side_inputs)):
        if need.upper() not in pins:
            raise SpiceError(f"{task.netlist}: subckt {task.cell} has no port {need}")
    vdd = task.supply.vdd
    rising = task.in_edge is Edge.RISE
    t_end, tstop, tstep, tmax = ramp_window(task)
    side = "\n".join(
        f"V{p.lower()} {p.lower()} 0 {vdd if lvl else 0}" for p, lvl in task.side_inputs
    )
    if task.kind == DISABLE:
        return render_disable_deck(task, ports, side)
    if task.kind == ENABLE:
        # the output starts released at the rail it leaves: held there for the operating point only
        side += f"\n.ic v({task.pin.lower()})={0 if task.out_edge is Edge.RISE else vdd}"
    elif task.kind != COMBINATIONAL:
        raise SpiceError(f"task {task.name}: unknown arc kind {task.kind!r}")
    return render(
        template_text("arc_tran.sp"),
        cell=task.cell,
        related_pin=task.related_pin,
        pin=task.pin,
        in_edge=task.in_edge.value,
        out_edge=task.out_edge.value,
        transition=f"{task.transition:.6g}",
        ramp=f"{t_end - T_START:.6g}",
        load=f"{task.load:.6g}",
        model_set=task.models.description,
        models=task.models.line(),
        netlist=Path(task.netlist).resolve(),
        temp=task.supply.temp,
        reltol=task.reltol,
        vdd=vdd,
        in_node=task.related_pin.lower(),
        out_node=task.pin.lower(),
        v_start=0 if rising else vdd,
        v_end=vdd if rising else 0,
        t_start=f"{T_START:.6g}",
        t_end=f"{t_end:.6g}",
        settled=f"> {(1.0 - SETTLED) * vdd:.6g}" if task.out_edge is Edge.RISE else f"< {SETTLED * vdd:.6g}",
        side_sources=side,
        dut_nodes=" ".join(nodes[p] for p in ports),
        tstep=f"{tstep:.4g}",
        tstop=f"{tstop:.6g}",
        tmax=f"{tmax:.4g}",
    )


def disable_window(task: ArcTask) -> tuple[float, float, float]:
    """(t_end of ramp, tstop, tmax) in s of a disable run."""
    ramp = task.thresholds.ramp_time(task.transition, task.in_edge)
    t_end = T_START + ramp
    tmax = min(max(ramp / 100.0, 0.05e-12), 0.5e-12)   # the current's fall is sharp: a finer step than arcs
    return t_end, t_end + DISABLE_TAIL, tmax


def render_disable_deck(task: ArcTask, ports: list[str], side: str) -> str:
    """The three-state disable deck of ``task``, from ``templates/disable_tran.sp``."""
    vdd = task.supply.vdd
    rising = task.in_edge is Edge.RISE
    t_end, tstop, tmax = disable_window(task)
    return render(
        template_text("disable_tran.sp"),
        cell=task.cell, related_pin=task.related_pin, pin=task.pin, in_edge=task.in_edge.value,
        driven="0" if task.out_edge is Edge.RISE else "1",
        hold=vdd if task.out_edge is Edge.RISE else 0,
        transition=f"{task.transition:.6g}", ramp=f"{t_end - T_START:.6g}",
        model_set=task.models.description, models=task.models.line(),
        netlist=Path(task.netlist).resolve(), temp=task.supply.temp, reltol=task.reltol, vdd=vdd,
        in_node=task.related_pin.lower(), out_node=task.pin.lower(),
        v_start=0 if rising else vdd, v_end=vdd if rising else 0,
        t_start=f"{T_START:.6g}", t_end=f"{t_end:.6g}", side_sources=side,
        dut_nodes=" ".join(p.lower() for p in ports),
        tstep=f"{tmax:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}",
    )


def run_disable_task(task: ArcTask) -> ArcPoint:
    """Run one disable task: the delay from the input trip point to the release of the held output."""
    res = run_deck(render_arc_deck(task), task.name)
    w = res.waves
    t, vin, i = w["time"], w[f"v({task.related_pin.lower()})"], w["i(vhold)"]
    vdd = task.supply.vdd
    try:
        t_trip = crossing_time(t, vin, task.thresholds.input_trip(task.in_edge) * vdd, task.in_edge,
                               after=T_START, node=f"input {task.related_pin.lower()}")
        node = f"current into held {task.pin.lower()}"
        d = current_release(t, i, t_trip, DISABLE_FRACTION, T_START, node=node)
        lo, hi = task.thresholds.slew_band(task.out_edge)
        # how fast the cell lets go: the drive current's last falls through the slew trip points
        s = (current_release(t, i, t_trip, lo, T_START, node=node)
             - current_release(t, i, t_trip, hi, T_START, node=node)) / task.thresholds.slew_derate
    except CheckError as exc:
        raise SpiceError(f"deck {task.name} ({res.deck}): {exc}") from None
    q = -charge(t, w["i(vin)"], t[0], t[-1])
    return ArcPoint(task=task, delay=d, transition=s, input_charge=q, cached=res.cached,
                    netlist_sha=res.digest_of(task.netlist), out_change=0.0)


def run_task(task: ArcTask) -> ArcPoint:
    """Run one task and measure it; errors name the deck, the task and the node that failed.

    A missing crossing states what the node reached instead and by when (an output
    that never gets to its trip point before the run ends: a load far larger than the
    window was sized for, or a cell that does not switch).
    """
    if task.kind == DISABLE:
        return run_disable_task(task)
    res = run_deck(render_arc_deck(task), task.name)
    w = res.waves
    t, vin, vout = w["time"], w[f"v({task.related_pin.lower()})"], w[f"v({task.pin.lower()})"]
    vdd = task.supply.vdd
    nodes = (f"input {task.related_pin.lower()}", f"output {task.pin.lower()}")
    try:
        d = delay(t, vin, vout, vdd, task.in_edge, task.out_edge, task.thresholds, after=T_START, nodes=nodes)
        s = transition(t, vout, vdd, task.out_edge, task.thresholds, after=T_START, node=nodes[1])
        end = vout[-1] / vdd
        settled = end > 0.98 if task.out_edge is Edge.RISE else end < 0.02
        if not settled:
            raise CheckError(f"{nodes[1]} ended at {vout[-1]:.3f} V at {format_time(t[-1])}, not settled")
        crossing_time(t, vin, 0.5 * vdd, task.in_edge, node=nodes[0])
    except CheckError as exc:
        raise SpiceError(f"deck {task.name} ({res.deck}): {exc}") from None
    q = -charge(t, w["i(vin)"], t[0], t[-1])
    return ArcPoint(task=task, delay=d, transition=s, input_charge=q, cached=res.cached,
                    netlist_sha=res.digest_of(task.netlist),
                    out_change=float(vout[-1] - vout[0]))


def run_tasks(tasks: list[ArcTask], workers: int | None = None, label: str | None = None) -> list[ArcPoint]:
    """Run independent tasks in the process pool; results in task order (see :func:`benchwire.pool.run_pool`)."""
    return run_pool(run_task, tasks, workers, label)
