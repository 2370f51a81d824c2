"""The three_state_disable criterion, measured independently of characterisation by ngspice's own ``meas``.

Criterion: the output is held at the rail opposite its driven level by an ideal voltage source
(``0->Z``, Liberty ``cell_rise``: data input at 0 V so the cell drives the output low, output held at
VDD; ``1->Z``, ``cell_fall``: data input at VDD, output held at 0 V); the active-low enable rises as a
linear ramp whose table transition follows the header's slew trip points and derate
(:meth:`benchwire.measure.Thresholds.ramp_time`). The disable delay is the time from the enable
crossing its input trip point (``input_threshold_pct_rise``) to the current through the holding
source falling through ``f`` times its value before the edge for the last time: from then on it
stays below (checked over the tail of the window). The ideal source makes the load irrelevant: the
table is 1-D in input transition.

Which current (:data:`CURRENTS`): its magnitude (``"magnitude"``), or its component in the direction
the cell drove before the edge (``"drive"``: the current with which the cell fights the source that
holds the output at the new level; a current of the other sign helps it). They differ where an
enable device sits next to the output: its gate edges couple onto the held output, so that the
current dips through zero and kicks the other way (the enable inverter's output through the
pull-down enable device, and the enable ramp itself through the pull-up one). The last crossing,
not the first: a dip through a threshold while the driver is still on is not a release.

Every number here comes from ``meas`` statements in the deck's control block (on-current, enable
trip crossing, current crossing, tail maximum); Python only checks the tail against each threshold.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..characterize.tasks import Supply
from ..errors import SpiceError
from ..fsutil import read_text
from ..kit import Kit
from ..measure import Edge, Thresholds
from ..spice.models import DEFAULT_DEVICES, ModelSet, cell_geometries, model_scale, model_set, netlist_geometries
from ..spice.netlist import subckt_ports
from ..spice.runner import render, run_deck
from ..templates import packaged

#: Start of the enable ramp (s); the holding source's current is read halfway to it (operating point).
T_START = 20e-12
#: Simulated time after the end of the enable ramp (s): the kit's rail-side enable stack still carries
#: 1 % of its on-current some 0.25 ns after the trip point (charge sharing through the output).
SETTLE = 2e-9
#: Fraction of :data:`SETTLE` at the end of the window over which the current must stay below each threshold.
TAIL = 0.1
#: Largest time step (s), and the finest: ``tmax`` is the ramp / :data:`RAMP_STEPS` within these bounds.
TMAX_MAX, TMAX_MIN = 0.5e-12, 0.05e-12
#: Time steps per ramp.
RAMP_STEPS = 100
#: An on-current below this (A) means the cell does not drive the held output: no criterion to apply.
MIN_ION = 1e-9
#: Supply ports of a cell and the deck nodes that feed them.
RAILS = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
#: The currents a criterion may follow: name -> what it is (quoted in the deck).
CURRENTS = {"magnitude": "the magnitude of the current through the holding source",
            "drive": "the current through the holding source in the direction the cell drove it before the edge"}
#: Liberty table of each output edge of the disable arc (0->Z is cell_rise, 1->Z cell_fall).
TABLE = {Edge.RISE: "cell_rise", Edge.FALL: "cell_fall"}


def template_text(name: str) -> str:
    """Read a packaged verify deck template (``benchwire/verify/templates/<name>``)."""
    return packaged("verify", name)


@dataclass(frozen=True)
class DisableTask:
    """One point of the disable arc: a single ngspice transient.

    Attributes
    ----------
    cell : str
        Subcircuit name.
    netlist : str
        Path of the cell netlist (schematic, plain or extracted).
    transition : float
        Table transition of the enable's rising ramp (s).
    edge : Edge
        Output edge of the arc: ``Edge.RISE`` is 0->Z (``cell_rise``: data 0, output held at VDD),
        ``Edge.FALL`` is 1->Z (``cell_fall``: data 1, output held at 0 V).
    supply : Supply
        VDD (V) and temperature (degC) of the header's operating conditions.
    thresholds : Thresholds
        The header's trip points and slew derate.
    models : ModelSet
        Model subset holding the bins of every device size of ``netlist``.
    fraction : float
        ``f``: the current threshold as a fraction of the on-current, 0 < f < 1.
    data_pin, enable_pin, pin : str
        Data input, active-low enable and three-state output.
    current : str
        Which current the criterion follows, a key of :data:`CURRENTS`.
    reltol : float
        ngspice ``reltol`` (as the arc decks).
    step_scale : float
        Factor on the largest time step (1 as characterised; 0.5 halves it, for the convergence check).
    """

    cell: str
    netlist: str
    transition: float
    edge: Edge
    supply: Supply
    thresholds: Thresholds
    models: ModelSet
    fraction: float = 0.1
    data_pin: str = "A"
    enable_pin: str = "TE_B"
    pin: str = "Z"
    current: str = "magnitude"
    reltol: float = 1e-4
    step_scale: float = 1.0

    def __post_init__(self):
        if not 0.0 < self.fraction < 1.0:
            raise ValueError(f"disable task {self.cell}: fraction {self.fraction!r} is not between 0 and 1")
        if not self.transition > 0.0:
            raise ValueError(f"disable task {self.cell}: transition {self.transition!r} s is not > 0")
        if self.current not in CURRENTS:
            raise ValueError(f"disable task {self.cell}: current {self.current!r} is none of {', '.join(CURRENTS)}")
        if not self.step_scale > 0.0:
            raise ValueError(f"disable task {self.cell}: step_scale {self.step_scale!r} is not > 0")

    @property
    def name(self) -> str:
        return (f"{self.cell}:{self.enable_pin}rise->{self.pin}:{'0->Z' if self.edge is Edge.RISE else '1->Z'}"
                f":{self.current}:tr={self.transition:.4g}:f={self.fraction:.4g}")


def disable_window(task: DisableTask) -> tuple[float, float, float]:
    """(end of the enable ramp, end of the run, largest time step), all in s (pure)."""
    ramp = task.thresholds.ramp_time(task.transition, Edge.RISE)
    t_end = T_START + ramp
    tmax = min(max(ramp / RAMP_STEPS, TMAX_MIN), TMAX_MAX) * task.step_scale
    return t_end, t_end + SETTLE, tmax


def measure_name(k: int) -> str:
    """Name of the ``meas`` of the ``k``-th fraction of a deck (its last crossing)."""
    return f"delay_{k}"


def render_disable_deck(task: DisableTask, fractions: tuple[float, ...] | None = None) -> str:
    """The disable deck of ``task`` as text, measuring each of ``fractions`` (``(task.fraction,)`` by default).

    Raises
    ------
    SpiceError
        Naming the netlist when the subcircuit lacks one of the task's pins or has a port that is
        neither a pin of the task nor a supply.
    ValueError
        When a fraction is not between 0 and 1.
    """
    fractions = (task.fraction,) if fractions is None else tuple(fractions)
    for f in fractions:
        if not 0.0 < f < 1.0:
            raise ValueError(f"disable deck {task.name}: fraction {f!r} is not between 0 and 1")
    ports = subckt_ports(Path(task.netlist), task.cell)
    have = {p.upper() for p in ports}
    for need in (task.data_pin, task.enable_pin, task.pin):
        if need.upper() not in have:
            raise SpiceError(f"{task.netlist}: subckt {task.cell} has no port {need}")
    signals = {task.data_pin.upper(), task.enable_pin.upper(), task.pin.upper()}
    extra = [p for p in ports if p.upper() not in signals and p.upper() not in RAILS]
    if extra:
        raise SpiceError(f"{task.netlist}: subckt {task.cell} has port {extra[0]}, neither a pin of the "
                         f"disable arc nor a supply")
    nodes = [RAILS.get(p.upper(), p.lower()) for p in ports]
    vdd, th = task.supply.vdd, task.thresholds
    t_end, tstop, tmax = disable_window(task)
    drives_low = task.edge is Edge.RISE
    v_trip = th.input_trip(Edge.RISE) * vdd
    # 0->Z: the pull-down draws current out of the source's + terminal (negative in ngspice), 1->Z pushes it in
    expr = "abs(i(vhold))" if task.current == "magnitude" else ("-1 * i(vhold)" if drives_low else "i(vhold)")
    common = dict(enable_node=task.enable_pin.lower(), v_trip=f"{v_trip:.6g}")
    lines = "\n".join(render(template_text("disable_fraction.sp"), k=k, fraction=f"{f:.6g}", **common)
                      for k, f in enumerate(fractions))
    return render(
        template_text("disable_check.sp"),
        cell=task.cell, enable_pin=task.enable_pin, data_pin=task.data_pin, pin=task.pin,
        label="0->Z (cell_rise)" if drives_low else "1->Z (cell_fall)",
        transition=f"{task.transition:.6g}", ramp=f"{t_end - T_START:.6g}",
        model_set=task.models.description, models=task.models.line(),
        netlist=Path(task.netlist).resolve(), temp=task.supply.temp, reltol=task.reltol, vdd=vdd,
        data_node=task.data_pin.lower(), out_node=task.pin.lower(),
        v_data=0 if drives_low else vdd, v_hold=vdd if drives_low else 0,
        t_start=f"{T_START:.6g}", t_end=f"{t_end:.6g}", t_on=f"{T_START / 2:.6g}",
        t_tail=f"{tstop - TAIL * SETTLE:.6g}", tstep=f"{tmax:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}",
        dut_nodes=" ".join(nodes), fraction_measures=lines, current=task.current,
        current_text=CURRENTS[task.current], current_expr=expr, **common,
    )


@dataclass(frozen=True)
class DisableSweep:
    """Delays of one disable deck at several fractions (s), all from ngspice ``meas``.

    Attributes
    ----------
    fractions : tuple of float
        The fractions ``f``.
    delays : tuple of float
        Delay to the last fall of the criterion's current through ``f`` times the on-current (s).
    first : tuple of float
        Delay to its first fall through that threshold (s), for comparison.
    ion : float
        The criterion's current before the edge (A).
    itail : float
        Its largest value over the tail of the window (A).
    deck : str
        The deck's name and kept copy, for messages.
    """

    fractions: tuple[float, ...]
    delays: tuple[float, ...]
    first: tuple[float, ...]
    ion: float
    itail: float
    deck: str = field(default="")

    def at(self, fraction: float) -> float:
        """Delay (s) at ``fraction``, one of :attr:`fractions` (to 1e-9 relative)."""
        for f, d in zip(self.fractions, self.delays):
            if math.isclose(f, fraction, rel_tol=1e-9):
                return d
        raise KeyError(f"deck {self.deck}: fraction {fraction:.6g} was not measured")


def sweep_from_measures(measures: dict, fractions: tuple[float, ...], deck: str) -> DisableSweep:
    """The delays of a disable deck from its ``meas`` results (pure).

    Parameters
    ----------
    measures : dict
        ``ion``, ``itail``, ``t_trip`` and ``delay_<k>``, ``first_<k>`` for each fraction (SI).
    fractions : tuple of float
        The fractions the deck measured, in its order.
    deck : str
        Deck name and kept copy, named in errors.

    Raises
    ------
    SpiceError
        Naming ``deck``: a measurement missing (a crossing ngspice did not find); an on-current below
        :data:`MIN_ION`; a threshold not above the current's tail maximum (not released for good
        within the window, so the last crossing seen need not be the last).
    """
    need = ["ion", "itail", "t_trip"] + [f"{p}_{k}" for k in range(len(fractions)) for p in ("delay", "first")]
    missing = [n for n in need if n not in measures]
    if missing:
        raise SpiceError(f"deck {deck}: ngspice found no crossing for {', '.join(missing)} "
                         f"(the current through the holding source never fell to its threshold)")
    ion, itail = float(measures["ion"]), float(measures["itail"])
    if not ion >= MIN_ION:
        raise SpiceError(f"deck {deck}: the holding source carries {ion:.3g} A before the edge "
                         f"(below {MIN_ION:.0e} A): the cell does not drive the held output")
    for f in fractions:
        if not itail < f * ion:
            raise SpiceError(f"deck {deck}: the current through the holding source is still {itail:.3g} A at "
                             f"the end of the window, not below f = {f:.4g} of its on-current {ion:.3g} A")
    return DisableSweep(fractions=tuple(float(f) for f in fractions),
                        delays=tuple(float(measures[f"delay_{k}"]) for k in range(len(fractions))),
                        first=tuple(float(measures[f"first_{k}"]) for k in range(len(fractions))),
                        ion=ion, itail=itail, deck=deck)


def run_disable_sweep(task: DisableTask, fractions: tuple[float, ...]) -> DisableSweep:
    """Run one disable deck measuring every fraction of ``fractions`` (``task.fraction`` is not used).

    Raises
    ------
    SpiceError
        Naming the deck (and its kept copy), as :func:`sweep_from_measures`, or on a failed run.
    """
    fractions = tuple(float(f) for f in fractions)
    name = f"{task.name.rsplit(':f=', 1)[0]}:f={','.join(f'{f:.4g}' for f in fractions)}"
    try:
        res = run_deck(render_disable_deck(task, fractions), name)
    except SpiceError as exc:
        if "ngspice reported no" in str(exc):
            raise SpiceError(f"{exc} (the current through the holding source never fell to a threshold)") from None
        raise
    return sweep_from_measures(res.measures, fractions, f"{name} ({res.deck})")


def run_disable_check(task: DisableTask) -> float:
    """Disable delay (s) of ``task`` by the stated criterion at ``task.fraction``, measured by ngspice.

    Raises
    ------
    SpiceError
        Naming the deck when a crossing is missing, the cell drives no current, or the current is
        not released for good within the window.
    """
    return run_disable_sweep(task, (task.fraction,)).delays[0]


def disable_tasks(cell: str, netlist: Path | str, transitions, supply: Supply, thresholds: Thresholds,
                  models: ModelSet, fraction: float, current: str = "magnitude") -> list[DisableTask]:
    """Every task of the disable table: both output edges (0->Z, then 1->Z), each transition."""
    return [DisableTask(cell=cell, netlist=str(netlist), transition=float(tr), edge=edge, supply=supply,
                        thresholds=thresholds, models=models, fraction=fraction, current=current)
            for edge in (Edge.RISE, Edge.FALL) for tr in transitions]


def models_for(kit: Kit, netlists, corner: str = "tt", devices: tuple[str, ...] = DEFAULT_DEVICES) -> ModelSet:
    """The model subset of ``corner`` with the bins of benchwire's cells and of every device in ``netlists``
    (a netlist outside ``cells/``, such as a kit cell's own, may hold sizes no cell has)."""
    scale = model_scale(kit.model_dir / "models_global.spice")
    geoms = set(cell_geometries(kit, tuple(devices)))
    for net in netlists:
        geoms |= netlist_geometries(read_text(Path(net), "cell netlist"), str(net), tuple(devices), scale)
    return model_set(kit, corner, tuple(devices), geoms)
