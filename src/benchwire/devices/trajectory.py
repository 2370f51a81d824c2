"""Table currents along the trajectories a cell puts its transistors through .

An ngspice transient of each landed two-input cell (every input rising and falling, the
other input at its non-controlling value) and of a standalone transmission gate (gate on
and gate off, input rising and falling) records every node its devices touch. At the
(vg, vs, vd, vb) points each device visits, its currents into the drain and the source come

* from the kit: an operating-point deck per device instance (one ``op`` per point, the
  instance's own w, l, ad, as, pd, ps), independent of the transient and of the sweeps;
* from the table: :func:`benchwire.devices.build.table_for` of the instance's own spec (size and
  ``nrd nrs sa sb``; a table per direction where ``nrd != nrs``).

The same points are run once more with ad = as = pd = ps = 0 (the tables are built at zero
junction geometry): the largest difference, relative to the device's on-current, is the
measured statement whether the junction geometry matters to the solver's currents.

Implied delay error (quasi-static, a cross-check of the solver to come). Along the
transient, a node's charge moves by the net DC device current into it; with the table's
currents the same charge takes ``dt * I_kit / I_table``. The change of the time

    dT = integral over the window of (I_kit_net / I_table_net - 1) dt

divided by the transient's delay (input 50 % to output 50 %, the header's trip points) is
the implied delay error; positive means the table is slower. The window runs from the
earlier of the input's 50 % crossing and the output's first departure by 1 % of the supply
toward its final rail (the output's DC net current is then what moves it; before, it is a
small difference of a turning-on and a turning-off device at a node held at its rail), to
the output's 50 % crossing. A table whose net current has the other sign than the kit's,
or is zero, somewhere in the window would never move the node past that state: the change
is then infinite.

The output node is gated (:data:`BAR`). A stack's internal node is reported, not gated:
it sits in quasi-equilibrium (its net current is a small difference of the two devices'
currents), so the time its own charge takes is ill-conditioned (the ratio above changes
sign wherever the two currents cross). Instead, the table's net-current error there moves
the node by ``dV = (I_kit - I_table) / (dI_table / dV)`` (the derivative by central
differences of the table's net current in the node's voltage); the output's current then
changes by ``dI_out / dV * dV``, and the output's implied delay error with that change is
the node's figure (with every internal node moved at once: the edge's "stack" figure).
A gate-off transmission gate has no delay: its figure is the output drift
that the table's net current would imply against the kit's over the run, with the 10 fF
load alone as the node's capacitance (its devices' own capacitance only adds to it, so the
figure is an upper bound), and the off-current error relative to the on-current.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import CELLS, PgType, TimingSense
from ..characterize.flow import conditions
from ..errors import BenchwireError, CheckError, SpiceError
from ..fsutil import read_text
from ..kit import Kit
from ..measure import Edge, Thresholds, crossing_time
from ..pool import run_pool
from ..spice.models import model_scale, model_set
from ..spice.netlist import logical_lines, subckt_ports_in
from ..spice.runner import render, run_deck
from ..templates import packaged
from .build import table_for
from .spec import spec_of
from .sweep import POLARITY, SETTINGS, DeviceSpec

#: Bar of a gated edge: |implied delay error| at most this fraction of the transient's delay.
BAR = 0.01
#: Cells whose every arc is followed (extracted netlists under cells/<kit>/<cell>/).
TRAJECTORY_CELLS = ("bw_nand2_1", "bw_nor2_1")
#: The transmission gate takes the devices of this cell (sizes and junction geometry).
TG_DEVICES_FROM = "bw_inv_1"
#: Kit devices of the transmission gate: nfet and pfet in parallel.
TG_NFET, TG_PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
#: Input transition (s) at the header's slew trip points: a moderate ramp inside the Liberty grid.
TRANSITION = 50e-12
#: Output load of the cells (F) and of the transmission gate (F).
CELL_LOAD = 5e-15
TG_LOAD = 10e-15
#: Start of the input ramp (s): the operating point settles first.
T_START = 20e-12
#: Largest transient step (s).
T_MAX = 0.5e-12
#: A switching run stops once the output is within this fraction of the supply of its final rail.
SETTLED = 0.01
#: Bound of a switching run after the ramp (s); the run normally stops when settled.
T_BOUND = 2e-9
#: A gate-off run lasts this long after the ramp (s).
OFF_HOLD = 1e-9
#: Start of the window: the output's first departure by this fraction of the supply.
DEPARTURE = 0.01
#: Local (relative to the point's own current) errors only where the kit's current is at
#: least this fraction of the device's on-current.
LOCAL_FLOOR = 0.01
#: The junction geometry is negligible when dropping it changes the implied delay by at most this
#: share of :data:`BAR`.
JUNCTION_SHARE = 0.01
#: Terminal voltages are rounded to this (V) before the kit and the table see them (one point
#: per distinct rounded bias; the same rounded point for both).
V_ROUND = 1e-6


# -- circuits -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Instance:
    """One FET instance of a circuit.

    Attributes
    ----------
    name : str
        Instance name (``X2``).
    device : str
        Kit subcircuit.
    d, g, s, b : str
        Nodes of the terminals, as the netlist names them.
    params : tuple of (str, str)
        Instance parameters as written (netlist units: the kit's ``.option scale``).
    spec : DeviceSpec
        Device, size (m) and the parameters that change the current: the table's key.
    """

    name: str
    device: str
    d: str
    g: str
    s: str
    b: str
    params: tuple[tuple[str, str], ...]
    spec: DeviceSpec

    def param_text(self, junction: bool = True) -> str:
        """Instance parameters for a deck; without ``junction`` ad, as, pd and ps are 0."""
        zero = {"ad", "as", "pd", "ps"}
        vals = dict(self.params)
        if not junction:
            vals.update({k: "0" for k in zero})
        return " ".join(f"{k}={v}" for k, v in vals.items())

    @property
    def terminals(self) -> tuple[str, str, str, str]:
        return self.d, self.g, self.s, self.b


_PARAM_RE = re.compile(r"(\w+)\s*=\s*(\S+)")


def cell_instances(text: str, cell: str, source: str, scale: float) -> tuple[list[str], list[Instance]]:
    """Ports and FET instances of ``.subckt cell`` in netlist ``text`` (pure).

    Parameters
    ----------
    text : str
        Netlist.
    cell : str
        Subcircuit name.
    source : str
        File name for messages.
    scale : float
        The models' ``.option scale`` (m per netlist unit).

    Raises
    ------
    BenchwireError
        Naming ``source`` when the subcircuit is missing, holds no kit FET, or a FET has
        no w, l, ad, as, pd or ps.
    """
    ports = subckt_ports_in(text, cell, source)
    inside, out = False, []
    for line in logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if not (inside and tok[0][0].upper() == "X" and len(tok) >= 6 and tok[5] in POLARITY):
            continue
        params = tuple((k.lower(), v) for k, v in _PARAM_RE.findall(" ".join(tok[6:])))
        have = dict(params)
        missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in have]
        if missing:
            raise BenchwireError(f"{source}: {cell} device {tok[0]}: no {', '.join(missing)}")
        spec = spec_of(tok[5], have, scale, f"{source}: {cell} device {tok[0]}")
        out.append(Instance(tok[0], tok[5], tok[1], tok[2], tok[3], tok[4], params, spec))
    if not out:
        raise BenchwireError(f"{source}: {cell} holds no kit FET ({', '.join(POLARITY)})")
    return ports, out


@dataclass(frozen=True)
class Circuit:
    """A circuit whose devices are followed.

    Attributes
    ----------
    name : str
        ``bw_nand2_1``, ``bw_nor2_1`` or ``tg``.
    instances : tuple of Instance
    vectors : tuple of (str, str)
        Each node a device touches and the ngspice vector that records it.
    output : str
        The output node.
    internal : tuple of str
        Nodes that are neither ports nor rails (the stacks' internal nodes).
    netlist : str
        The netlist the devices were read from.
    """

    name: str
    instances: tuple[Instance, ...]
    vectors: tuple[tuple[str, str], ...]
    output: str
    internal: tuple[str, ...]
    netlist: str

    def on_node(self, node: str) -> list[Instance]:
        """Instances with a channel terminal (drain or source) on ``node``."""
        return [i for i in self.instances if node in (i.d, i.s)]


def cell_circuit(text: str, cell: str, source: str, scale: float, output: str) -> Circuit:
    """The circuit of a cell netlist: ports recorded at the top (``v(a)``), other nodes inside
    the instance ``xdut`` (``v(xdut.a_119_47#)``) (pure)."""
    ports, insts = cell_instances(text, cell, source, scale)
    nodes = sorted({n for i in insts for n in i.terminals})
    upper = {p.upper() for p in ports}
    vec = tuple((n, f"v({n.lower()})" if n.upper() in upper else f"v(xdut.{n.lower()})") for n in nodes)
    internal = tuple(n for n in nodes if n.upper() not in upper)
    out = next((p for p in ports if p.upper() == output.upper()), None)
    if out is None:
        raise BenchwireError(f"{source}: {cell} has no port {output}")
    return Circuit(cell, tuple(insts), vec, out, internal, source)


def tg_circuit(inv_text: str, source: str, scale: float) -> Circuit:
    """The transmission gate: the nfet and the pfet of the inverter netlist ``inv_text`` in
    parallel between ``in`` and ``out``, gates ``gn`` and ``gp``, bulks ``vss`` and ``vdd`` (pure)."""
    _, insts = cell_instances(inv_text, TG_DEVICES_FROM, source, scale)
    pick = {}
    for want, name, g, b in ((TG_NFET, "Xn", "gn", "vss"), (TG_PFET, "Xp", "gp", "vdd")):
        src = next((i for i in insts if i.device == want), None)
        if src is None:
            raise BenchwireError(f"{source}: {TG_DEVICES_FROM} has no {want} for the transmission gate")
        pick[want] = Instance(name, want, "in", g, "out", b, src.params, src.spec)
    nodes = ("gn", "gp", "in", "out", "vdd", "vss")
    return Circuit("tg", (pick[TG_NFET], pick[TG_PFET]), tuple((n, f"v({n})") for n in nodes), "out", (), source)


# -- transient cases and decks -----------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    """One transient.

    Attributes
    ----------
    circuit : str
    pin : str
        Driven input (``A``, ``B``; ``in`` for the transmission gate).
    in_edge, out_edge : Edge
    side : str
        What holds the rest (``B=1``, ``gate on``, ``gate off``).
    swing : bool
        True when the output switches (a delay exists); False for a gate-off run.
    """

    circuit: str
    pin: str
    in_edge: Edge
    out_edge: Edge
    side: str
    swing: bool

    @property
    def label(self) -> str:
        return f"trajectory {self.circuit} {self.pin} {self.in_edge.value} ({self.side})"


def ramp(vdd: float, edge: Edge, th: Thresholds, transition: float = TRANSITION) -> tuple[float, float, float]:
    """(start level, end level, full ramp time) of the input ramp (V, V, s)."""
    full = th.ramp_time(transition, edge)
    return (0.0, vdd, full) if edge is Edge.RISE else (vdd, 0.0, full)


def _settled(vdd: float, out_edge: Edge) -> str:
    return f"> {(1.0 - SETTLED) * vdd:.6g}" if out_edge is Edge.RISE else f"< {SETTLED * vdd:.6g}"


def render_cell_deck(case: Case, circuit: Circuit, ports: list[str], side: tuple[tuple[str, int], ...],
                     pg: dict[str, float], models_line: str, model_desc: str, vdd: float, temp: float,
                     th: Thresholds) -> str:
    """The transient deck of a cell case (pure)."""
    v0, v1, full = ramp(vdd, case.in_edge, th)
    t_end = T_START + full
    supplies = "\n".join(f"V{p.lower()} {p.lower()} 0 {v:.6g}" for p, v in pg.items())
    sides = "\n".join(f"V{p.lower()} {p.lower()} 0 {vdd if lvl else 0:.6g}" for p, lvl in side)
    return render(packaged("devices", "trajectory_cell.sp"), cell=circuit.name, pin=case.pin,
                  in_edge=case.in_edge.value, out_edge=case.out_edge.value, side=case.side,
                  out_node=circuit.output.lower(), transition=f"{TRANSITION:.6g}", ramp=f"{full:.6g}",
                  load=f"{CELL_LOAD:.6g}", model_set=model_desc, models=models_line,
                  netlist=Path(circuit.netlist).resolve(), temp=f"{temp:.6g}", supply_sources=supplies,
                  in_node=case.pin.lower(), v_start=f"{v0:.6g}", v_end=f"{v1:.6g}", t_start=f"{T_START:.6g}",
                  t_end=f"{t_end:.6g}", side_sources=sides, dut_nodes=" ".join(p.lower() for p in ports),
                  tstep=f"{T_MAX:.4g}", tstop=f"{t_end + T_BOUND:.6g}", tmax=f"{T_MAX:.4g}",
                  settled=_settled(vdd, case.out_edge), vectors=" ".join(v for _, v in circuit.vectors),
                  **{k: SETTINGS[k] for k in ("reltol", "abstol", "vntol", "gmin")})


def render_tg_deck(case: Case, circuit: Circuit, models_line: str, model_desc: str, vdd: float, temp: float,
                   th: Thresholds) -> str:
    """The transient deck of a transmission-gate case (pure).

    Gate on: the output starts where the operating point puts it (at the input) and the run
    stops once it has settled. Gate off: the output starts at the input's starting rail
    (``.ic``), so the gate holds the full supply once the ramp is over, and the run lasts
    :data:`OFF_HOLD` after the ramp.
    """
    v0, v1, full = ramp(vdd, case.in_edge, th)
    t_end = T_START + full
    on = case.side == "gate on"
    n, p = circuit.instances
    if on:
        initial = "* gate on: the output starts where the operating point puts it (at the input)"
        stop = f"stop when time > {t_end:.6g} when v(out) {_settled(vdd, case.out_edge)}"
        tstop = t_end + T_BOUND
    else:
        initial = f".ic v(out)={v0:.6g}"
        stop = "* gate off: the run lasts its full time"
        tstop = t_end + OFF_HOLD
    return render(packaged("devices", "trajectory_tg.sp"), nfet=n.device, pfet=p.device,
                  gate=case.side.split()[-1], in_edge=case.in_edge.value, transition=f"{TRANSITION:.6g}",
                  ramp=f"{full:.6g}", load=f"{TG_LOAD:.6g}", model_set=model_desc, models=models_line,
                  temp=f"{temp:.6g}", vdd=f"{vdd:.6g}", v_gn=f"{vdd if on else 0:.6g}",
                  v_gp=f"{0 if on else vdd:.6g}", v_start=f"{v0:.6g}", v_end=f"{v1:.6g}",
                  t_start=f"{T_START:.6g}", t_end=f"{t_end:.6g}", nfet_params=n.param_text(),
                  pfet_params=p.param_text(), initial=initial, stop=stop, tstep=f"{T_MAX:.4g}",
                  tstop=f"{tstop:.6g}", tmax=f"{T_MAX:.4g}", vectors=" ".join(v for _, v in circuit.vectors),
                  **{k: SETTINGS[k] for k in ("reltol", "abstol", "vntol", "gmin")})


def point_lines(points: np.ndarray, on_point: tuple[float, float, float, float]) -> str:
    """Control lines of an operating-point deck: one ``op`` per point (vd, vg, vs, vb in V), then
    the on-state point; prints ``d_k`` and ``s_k``, the currents into drain and source (pure)."""
    lines = []
    for k, (d, g, s, b) in enumerate(np.vstack([points, np.asarray(on_point, float)[None, :]])):
        lines += [f"alter vd dc = {d:.9f}", f"alter vg dc = {g:.9f}", f"alter vs dc = {s:.9f}",
                  f"alter vb dc = {b:.9f}", "op", f"let d_{k} = -i(vd)", f"let s_{k} = -i(vs)",
                  f"print d_{k}", f"print s_{k}"]
    return "\n".join(lines)


def on_point(spec: DeviceSpec, vdd: float) -> tuple[float, float, float, float]:
    """(vd, vg, vs, vb) of the on state in kit voltages: nfet bulk and source at 0, gate and drain
    at the supply; pfet the mirror (bulk and source at the supply, gate and drain at 0)."""
    return (vdd, vdd, 0.0, 0.0) if spec.polarity > 0 else (0.0, 0.0, vdd, vdd)


def render_points(circuit: str, inst: Instance, points: np.ndarray, junction: bool, models_line: str,
                  model_desc: str, vdd: float, temp: float) -> str:
    """The operating-point deck of one instance at ``points`` (rows vd, vg, vs, vb in V) (pure)."""
    return render(packaged("devices", "trajectory_points.sp"), instance=inst.name, circuit=circuit,
                  device=inst.device, params=inst.param_text(junction), n_points=len(points),
                  junction="junction geometry of the instance" if junction else "ad, as, pd, ps at 0 (as the tables)",
                  model_set=model_desc, models=models_line, temp=f"{temp:.6g}",
                  point_lines=point_lines(points, on_point(inst.spec, vdd)),
                  **{k: SETTINGS[k] for k in ("reltol", "abstol", "vntol", "gmin", "digits")})


# -- pure measurements -------------------------------------------------------------------------
def window(t, vin, vout, vdd: float, in_edge: Edge, out_edge: Edge, th: Thresholds,
           after: float = T_START, deck: str = "") -> tuple[float, float, float]:
    """(window start, input trip time, output trip time) in s (pure).

    The window starts at the earlier of the input's trip crossing and the output's first
    crossing of :data:`DEPARTURE` of the supply from its starting rail toward its final one.

    Raises
    ------
    SpiceError
        Naming ``deck`` when a crossing is missing.
    """
    dep = DEPARTURE * vdd if out_edge is Edge.RISE else (1.0 - DEPARTURE) * vdd
    try:
        t_in = crossing_time(t, vin, th.input_trip(in_edge) * vdd, in_edge, after, "input")
        t_dep = crossing_time(t, vout, dep, out_edge, after, "output")
        t_out = crossing_time(t, vout, th.output_trip(out_edge) * vdd, out_edge, after, "output")
    except CheckError as exc:
        raise SpiceError(f"{deck}: {exc}") from None
    return min(t_in, t_dep), t_in, t_out


def _grid(t: np.ndarray, a: float, b: float) -> np.ndarray:
    """The rows of ``t`` strictly inside (a, b), with a and b at the ends."""
    if not (t[0] <= a < b <= t[-1]):
        raise BenchwireError(f"window [{a:.6g}, {b:.6g}] s not inside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.concatenate(([a], t[(t > a) & (t < b)], [b]))


def implied_time_change(t, i_kit, i_table, t_a: float, t_b: float) -> float:
    """Quasi-static change (s) of the time a node takes from ``t_a`` to ``t_b`` with the table's
    net current in place of the kit's (pure).

    ``integral of (i_kit / i_table - 1) dt`` over [t_a, t_b], both currents linearly
    interpolated onto the rows inside and the window's ends, by the trapezoid rule.

    Parameters
    ----------
    t : ndarray
        Time (s), increasing.
    i_kit, i_table : ndarray
        Net DC current into the node (A) from the kit and from the tables.
    t_a, t_b : float
        The window (s).

    Returns
    -------
    float
        Positive when the table is slower; ``inf`` when the table's current is zero or has
        the other sign than the kit's somewhere in the window (the table would never move
        the node past that state).

    Raises
    ------
    BenchwireError
        When the arrays differ in length, hold a non-finite value, or the window lies
        outside the waveform.
    """
    t, ik, it = (np.asarray(x, float) for x in (t, i_kit, i_table))
    if not (t.shape == ik.shape == it.shape and t.ndim == 1 and t.size >= 2):
        raise BenchwireError("implied time change: t and the currents must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(ik)) and np.all(np.isfinite(it))):
        raise BenchwireError("implied time change: non-finite time or current")
    g = _grid(t, t_a, t_b)
    k, m = np.interp(g, t, ik), np.interp(g, t, it)
    if np.any((m == 0) | (k * m < 0)):
        return float("inf")
    return float(np.trapezoid(k / m - 1.0, g))


def implied_delay_error(t, i_kit, i_table, t_a: float, t_b: float, delay: float) -> float:
    """Implied delay error: :func:`implied_time_change` over the transient's ``delay`` (s) (pure).

    Raises
    ------
    BenchwireError
        When ``delay`` is not a positive finite time, and as :func:`implied_time_change`.
    """
    if not (np.isfinite(delay) and delay > 0):
        raise BenchwireError(f"implied delay error: delay {delay:.6g} s is not a positive time")
    return implied_time_change(t, i_kit, i_table, t_a, t_b) / delay


def drift(t, i_net, c: float, t_a: float, t_b: float) -> float:
    """Voltage change (V) that net current ``i_net`` (A) puts on capacitance ``c`` (F) over [t_a, t_b] (pure)."""
    if not (np.isfinite(c) and c > 0):
        raise BenchwireError(f"drift: capacitance {c:.6g} F is not positive")
    t, i = np.asarray(t, float), np.asarray(i_net, float)
    if not (t.shape == i.shape and np.all(np.isfinite(i))):
        raise BenchwireError("drift: t and the current must be finite arrays of one length")
    g = _grid(t, t_a, t_b)
    return float(np.trapezoid(np.interp(g, t, i), g)) / c


def row_weights(t, t_a: float) -> np.ndarray:
    """Time weight (s) of each row of ``t`` from ``t_a`` on (trapezoid halves; 0 before ``t_a``) (pure)."""
    t = np.asarray(t, float)
    tt = np.clip(t, t_a, None)
    w = np.zeros_like(tt)
    d = np.diff(tt) / 2
    w[:-1] += d
    w[1:] += d
    return w


@dataclass(frozen=True)
class Stats:
    """Error of a current along a trajectory: time-weighted rms and worst |error| (fractions)."""

    n: int
    rms: float
    worst: float


def error_stats(err, weight, mask=None) -> Stats:
    """Time-weighted rms and worst |err| over the rows with weight > 0 (and ``mask``) (pure).

    Raises
    ------
    BenchwireError
        When no row is selected or an error is not finite.
    """
    err, weight = np.asarray(err, float), np.asarray(weight, float)
    sel = weight > 0
    if mask is not None:
        sel &= np.asarray(mask, bool)
    if not sel.any():
        raise BenchwireError("error stats: no row selected")
    e, w = np.abs(err[sel]), weight[sel]
    if not np.all(np.isfinite(e)):
        raise BenchwireError("error stats: non-finite error")
    return Stats(int(sel.sum()), float(np.sqrt(np.sum(w * e * e) / np.sum(w))), float(e.max()))


def node_current(terminals: list[tuple[str, np.ndarray, np.ndarray]], node: str,
                 ends: list[tuple[str, str]]) -> np.ndarray:
    """Net DC current (A) into ``node`` from its devices (pure).

    Parameters
    ----------
    terminals : list of (name, i_drain, i_source)
        Each device's currents into its drain and its source (A).
    node : str
    ends : list of (drain node, source node)
        Each device's drain and source nodes, in the order of ``terminals``.
    """
    out = 0.0
    for (_, i_d, i_s), (dn, sn) in zip(terminals, ends):
        if dn == node:
            out = out - np.asarray(i_d, float)
        if sn == node:
            out = out - np.asarray(i_s, float)
    return np.asarray(out, float)


def unique_points(blocks: list[np.ndarray], step: float = V_ROUND) -> tuple[np.ndarray, list[np.ndarray]]:
    """Distinct rounded rows of every block (n_k, 4) and, per block, each row's index in them (pure)."""
    rounded = [np.round(np.asarray(b, float) / step) * step for b in blocks]
    allp = np.vstack(rounded)
    uniq, inv = np.unique(allp, axis=0, return_inverse=True)
    inv = np.ravel(inv)
    cuts = np.cumsum([len(b) for b in blocks])[:-1]
    return uniq, np.split(inv, cuts)


def internal_shift(i_kit, i_table, di_dv) -> np.ndarray:
    """Quasi-equilibrium shift (V) of an internal node under the table's currents (pure).

    The node carries the same (small) net current with either set of currents, so the
    table moves it by ``dV = (i_kit - i_table) / (d i_table / dV)``.

    Parameters
    ----------
    i_kit, i_table : ndarray
        Net DC current into the node (A), kit and table, at the kit's trajectory.
    di_dv : ndarray
        Derivative of the table's net current into the node with respect to the node's
        voltage (S); negative at a node that some device holds.

    Raises
    ------
    BenchwireError
        When the derivative is not negative somewhere (no device holds the node: the
        quasi-equilibrium does not exist), or a value is not finite.
    """
    ik, it, g = (np.asarray(x, float) for x in (i_kit, i_table, di_dv))
    if not (np.all(np.isfinite(ik)) and np.all(np.isfinite(it)) and np.all(np.isfinite(g))):
        raise BenchwireError("internal shift: non-finite current or conductance")
    if np.any(g >= 0):
        raise BenchwireError(f"internal shift: the node's net current does not fall with its voltage "
                             f"(d i / d V = {float(g[g >= 0][0]):.3g} S): no quasi-equilibrium")
    return (ik - it) / g


# -- results ---------------------------------------------------------------------------------
@dataclass(frozen=True)
class DeviceResult:
    """One device along one run.

    Attributes
    ----------
    instance : str
    spec : DeviceSpec
    i_on : float
        The instance's on-current (A, kit, its own junction geometry).
    on : Stats
        |table - kit| / i_on, the larger of the drain's and the source's, from the ramp's
        start to the end of the run, time-weighted.
    local : Stats or None
        |table - kit| / |kit| where the kit's current is at least LOCAL_FLOOR of i_on; None
        when the device never carries that much in the run.
    junction : float
        Largest |kit(own ad, as, pd, ps) - kit(all 0)| / i_on over the run's points.
    worst_at : tuple of float
        (vd, vg, vs, vb) in V (kit terminal voltages) of the worst on-relative error.
    """

    instance: str
    spec: DeviceSpec
    i_on: float
    on: Stats
    local: Stats | None
    junction: float
    worst_at: tuple[float, float, float, float]


@dataclass(frozen=True)
class OutputResult:
    """The output node of a switching run.

    Attributes
    ----------
    node : str
    implied : float
        Implied delay error (fraction of the delay; the table's time minus the kit's): gated.
    implied_stack : float
        The same when the table's currents also move every internal node to its
        quasi-equilibrium (reported; equal to ``implied`` without internal nodes).
    junction_implied : float
        The implied delay error of the kit at zero junction geometry against the kit.
    net : Stats
        |table - kit| net current into the node over the window, relative to the largest
        on-current of the node's devices.
    """

    node: str
    implied: float
    implied_stack: float
    junction_implied: float
    net: Stats


@dataclass(frozen=True)
class InternalResult:
    """An internal node of a stack in a switching run (reported, not gated).

    Attributes
    ----------
    node : str
    net : Stats
        |table - kit| net current into the node over the window, relative to the largest
        on-current of its devices.
    shift : float
        Worst |quasi-equilibrium shift| (V) the table's currents put on the node in the window.
    implied : float
        The output's implied delay error with this node alone moved by that shift.
    """

    node: str
    net: Stats
    shift: float
    implied: float


@dataclass(frozen=True)
class SwingResult:
    """A run whose output switches (cells, gate-on transmission gate).

    Attributes
    ----------
    case : Case
    delay : float
        Input trip to output trip (s).
    window : tuple of float
        Start and end (s) of the implied-delay window.
    output : OutputResult
    internal : tuple of InternalResult
    devices : tuple of DeviceResult
    deck : str
        The transient deck.
    """

    case: Case
    delay: float
    window: tuple[float, float]
    output: OutputResult
    internal: tuple[InternalResult, ...]
    devices: tuple[DeviceResult, ...]
    deck: str

    def failures(self, bar: float = BAR) -> list[str]:
        """What breaks the bar (empty when within)."""
        e = self.output.implied
        if abs(e) <= bar:
            return []
        return [f"{self.case.label}: implied delay error {100 * e:+.3f} % of {self.delay * 1e12:.2f} ps "
                f"beyond {100 * bar:g} % ({self.deck})"]


@dataclass(frozen=True)
class OffResult:
    """A gate-off transmission-gate run: no delay; output drift and off-current error (reported).

    Attributes
    ----------
    case : Case
    duration : float
        From the ramp's start to the end of the run (s).
    drift_kit, drift_table : float
        Output change (V) the kit's and the table's net DC current put on the load alone.
    drift_sim : float
        The transient's own output change over the same time (V; coupling included).
    devices : tuple of DeviceResult
    deck : str
    """

    case: Case
    duration: float
    drift_kit: float
    drift_table: float
    drift_sim: float
    devices: tuple[DeviceResult, ...]
    deck: str

    @property
    def drift_error(self) -> float:
        """Table drift minus kit drift (V)."""
        return self.drift_table - self.drift_kit

    def failures(self, bar: float = BAR) -> list[str]:
        """Nothing: a gate-off run is reported, not gated."""
        return []


def failures(results: list[SwingResult | OffResult], bar: float = BAR) -> list[str]:
    """Every gated edge beyond ``bar`` (empty when all are within)."""
    return [f for r in results for f in r.failures(bar)]


# -- runs ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Trajectory:
    """What one transient recorded: time (s) and each node's voltage (V)."""

    t: np.ndarray
    volts: dict
    deck: str
    cached: bool


def _run_transient(task: tuple[str, str, tuple[tuple[str, str], ...]]) -> Trajectory:
    text, label, vectors = task
    res = run_deck(text, label)
    try:
        t = np.asarray(res.waves["time"], float)
        volts = {node: np.asarray(res.waves[vec], float) for node, vec in vectors}
    except KeyError as exc:
        raise SpiceError(f"{res.deck}: transient output lacks column {exc.args[0]!r}") from None
    bad = [n for n, v in volts.items() if not np.all(np.isfinite(v))]
    if bad or t.size < 2 or not np.all(np.isfinite(t)):
        raise SpiceError(f"{res.deck}: non-finite or empty waveform ({', '.join(bad) or 'time'})")
    return Trajectory(t, volts, str(res.deck), res.cached)


@dataclass(frozen=True)
class KitPoints:
    """Currents (A) into drain and source at each point of an operating-point deck, and the on-current."""

    i_d: np.ndarray
    i_s: np.ndarray
    i_on: float
    deck: str
    cached: bool


def _run_points(task: tuple[str, str, int]) -> KitPoints:
    text, label, n = task
    res = run_deck(text, label)
    m = res.measures
    names = [f"{x}_{k}" for k in range(n + 1) for x in ("d", "s")]
    missing = [x for x in names if x not in m]
    if missing:
        raise SpiceError(f"{res.deck}: ngspice printed no {missing[0]} ({len(missing)} of {len(names)} missing)")
    i_d = np.array([m[f"d_{k}"] for k in range(n + 1)])
    i_s = np.array([m[f"s_{k}"] for k in range(n + 1)])
    if not (np.all(np.isfinite(i_d)) and np.all(np.isfinite(i_s))):
        raise SpiceError(f"{res.deck}: non-finite current")
    i_on = abs(float(i_d[-1]))
    if not i_on > 0:
        raise SpiceError(f"{res.deck}: no on-current")
    return KitPoints(i_d[:-1], i_s[:-1], i_on, str(res.deck), res.cached)


def _work(task):
    kind, body = task
    if kind == "tran":
        return _run_transient(body)
    if kind == "points":
        return _run_points(body)
    return table_for(*body)


def circuits(kit: Kit, root: Path) -> list[Circuit]:
    """The two cells' and the transmission gate's circuits, read from the extracted netlists.

    Raises
    ------
    BenchwireError
        Naming the netlist when it is missing or lacks a device's geometry.
    """
    scale = model_scale(kit.model_dir / "models_global.spice")
    out = []
    for name in TRAJECTORY_CELLS:
        cell = CELLS[name]
        path = cell.netlist(root, "rc", kit.name)
        out.append(cell_circuit(read_text(path, "cell netlist"), name, str(path), scale, cell.outputs[0].name))
    inv = CELLS[TG_DEVICES_FROM].netlist(root, "rc", kit.name)
    out.append(tg_circuit(read_text(inv, "cell netlist"), str(inv), scale))
    return out


def cases_of(circuit: Circuit) -> list[tuple[Case, tuple[tuple[str, int], ...]]]:
    """Every run of a circuit and the side inputs that hold it."""
    if circuit.name == "tg":
        return [(Case("tg", "in", e, e, side, side == "gate on"), ())
                for side in ("gate on", "gate off") for e in (Edge.RISE, Edge.FALL)]
    out = []
    for arc in CELLS[circuit.name].arcs:
        if arc.timing_sense is TimingSense.NON_UNATE:
            raise BenchwireError(f"{circuit.name}: arc {arc.related_pin} is non-unate")
        flip = arc.timing_sense is TimingSense.NEGATIVE_UNATE
        side = ", ".join(f"{p}={lvl}" for p, lvl in arc.side_inputs)
        for e in (Edge.RISE, Edge.FALL):
            out.append((Case(circuit.name, arc.related_pin, e, e.opposite if flip else e, side, True),
                        arc.side_inputs))
    return out


def _models(kit: Kit, specs) -> tuple[str, str]:
    """(.include line, description) of a model subset holding only ``specs``' devices and sizes."""
    specs = list(specs)
    ms = model_set(kit, "tt", tuple(sorted({s.device for s in specs})), sorted({s.geometry for s in specs}))
    return ms.line(), ms.description


def _rows(traj: Trajectory, inst: Instance) -> np.ndarray:
    """(n, 4) rows of (vd, vg, vs, vb) of an instance along a trajectory (V)."""
    return np.stack([traj.volts[n] for n in inst.terminals], axis=1)


Terms = list[tuple[str, np.ndarray, np.ndarray]]


def _table_terms(tables: dict, insts, rows: dict[str, np.ndarray], node: str | None = None,
                 dv: float = 0.0) -> Terms:
    """Table currents into drain and source of each instance at its rows, ``node`` moved by ``dv``."""
    out = []
    for inst in insts:
        r = np.array(rows[inst.name], float)
        for col, term in enumerate(inst.terminals):
            if term == node:
                r[:, col] += dv
        vd, vg, vs, vb = r.T
        tab = tables[inst.spec]
        i_d = np.asarray(tab.drain_current(vd, vg, vs, vb), float).ravel()
        i_s = np.asarray(tab.source_current(vd, vg, vs, vb), float).ravel()
        if not (np.all(np.isfinite(i_d)) and np.all(np.isfinite(i_s))):
            raise BenchwireError(f"table {inst.spec.name}: non-finite current at {inst.name}'s points")
        out.append((inst.name, i_d, i_s))
    return out


#: Step (V) of the central differences of the table's net currents in an internal node's voltage.
DV_DIFF = 1e-3


def _device_result(inst: Instance, t: np.ndarray, kit_d, kit_s, tab_d, tab_s, zero_d, zero_s,
                   i_on: float, rows: np.ndarray) -> DeviceResult:
    w = row_weights(t, T_START)
    e_on = np.maximum(np.abs(tab_d - kit_d), np.abs(tab_s - kit_s)) / i_on
    on = error_stats(e_on, w)
    k = int(np.argmax(np.where(w > 0, e_on, -1.0)))
    big = (np.abs(kit_d) >= LOCAL_FLOOR * i_on) & (np.abs(kit_s) >= LOCAL_FLOOR * i_on)
    local = None
    if np.any(big & (w > 0)):
        d_k, s_k = np.where(big, np.abs(kit_d), 1.0), np.where(big, np.abs(kit_s), 1.0)
        e_loc = np.maximum(np.abs(tab_d - kit_d) / d_k, np.abs(tab_s - kit_s) / s_k)
        local = error_stats(e_loc, w, big)
    junction = float(np.max(np.maximum(np.abs(kit_d - zero_d), np.abs(kit_s - zero_s))) / i_on)
    return DeviceResult(inst.name, inst.spec, i_on, on, local, junction, tuple(float(x) for x in rows[k]))


def _swing(case: Case, c: Circuit, traj: Trajectory, devs: list[DeviceResult], kit_t: Terms, tab_t: Terms,
           zero_t: Terms, tables: dict, rows: dict[str, np.ndarray], vdd: float, th: Thresholds) -> SwingResult:
    """Measure one switching run (currents already at its rows)."""
    t = traj.t
    ends = [(i.d, i.s) for i in c.instances]
    t_a, t_in, t_out = window(t, traj.volts[case.pin], traj.volts[c.output], vdd, case.in_edge, case.out_edge,
                              th, T_START, traj.deck)
    delay = t_out - t_in
    win = row_weights(t, t_a) * (t <= t_out)
    i_on = {d.instance: d.i_on for d in devs}

    def ref(node: str) -> float:
        return max(i_on[i.name] for i in c.on_node(node))

    try:
        out_k, out_t = node_current(kit_t, c.output, ends), node_current(tab_t, c.output, ends)
        out_z = node_current(zero_t, c.output, ends)
        internal, moved = [], np.zeros_like(t)
        for x in c.internal:
            x_k, x_t = node_current(kit_t, x, ends), node_current(tab_t, x, ends)
            up = _table_terms(tables, c.instances, rows, x, DV_DIFF)
            down = _table_terms(tables, c.instances, rows, x, -DV_DIFF)
            dx = (node_current(up, x, ends) - node_current(down, x, ends)) / (2 * DV_DIFF)
            dout = (node_current(up, c.output, ends) - node_current(down, c.output, ends)) / (2 * DV_DIFF)
            sel = (t >= t_a) & (t <= t_out)
            shift = np.zeros_like(t)
            shift[sel] = internal_shift(x_k[sel], x_t[sel], dx[sel])
            moved += dout * shift
            internal.append(InternalResult(x, error_stats(np.abs(x_t - x_k) / ref(x), win),
                                           float(np.max(np.abs(shift))),
                                           implied_delay_error(t, out_k, out_t + dout * shift, t_a, t_out, delay)))
        output = OutputResult(c.output, implied_delay_error(t, out_k, out_t, t_a, t_out, delay),
                              implied_delay_error(t, out_k, out_t + moved, t_a, t_out, delay),
                              implied_delay_error(t, out_k, out_z, t_a, t_out, delay),
                              error_stats(np.abs(out_t - out_k) / ref(c.output), win))
    except BenchwireError as exc:
        raise BenchwireError(f"{case.label} ({traj.deck}): {exc}") from None
    return SwingResult(case, delay, (t_a, t_out), output, tuple(internal), tuple(devs), traj.deck)


def _off(case: Case, c: Circuit, traj: Trajectory, devs: list[DeviceResult], kit_t: Terms,
         tab_t: Terms) -> OffResult:
    """Measure one gate-off run."""
    t, v = traj.t, traj.volts[c.output]
    ends = [(i.d, i.s) for i in c.instances]
    t_end = float(t[-1])
    try:
        d_k = drift(t, node_current(kit_t, c.output, ends), TG_LOAD, T_START, t_end)
        d_t = drift(t, node_current(tab_t, c.output, ends), TG_LOAD, T_START, t_end)
    except BenchwireError as exc:
        raise BenchwireError(f"{case.label} ({traj.deck}): {exc}") from None
    return OffResult(case, t_end - T_START, d_k, d_t, float(v[-1] - np.interp(T_START, t, v)), tuple(devs),
                     traj.deck)


def check_trajectories(kit: Kit, root: Path, workers: int | None = None) -> list[SwingResult | OffResult]:
    """Run every trajectory, compare the tables with the kit along it, and measure (see the module).

    Parameters
    ----------
    kit : Kit
    root : Path
        The checkout (its ``cells/<kit>/`` extracted netlists).
    workers : int, optional
        Pool size (``$BENCHWIRE_JOBS`` or the usable CPUs by default).

    Returns
    -------
    list of SwingResult and OffResult
        In the order of :data:`TRAJECTORY_CELLS` (each input, rise then fall), then the
        transmission gate (gate on, then off; rise then fall).

    Raises
    ------
    SpiceError
        Naming the deck on a failed run, a missing column or crossing, a non-finite value.
    BenchwireError
        Naming the run when a measurement is not defined.
    """
    _, cond = conditions(kit)
    vdd, temp, th = cond.supply.vdd, cond.supply.temp, cond.thresholds
    circs = circuits(kit, Path(root))
    runs: list[tuple[Circuit, Case]] = []
    tran = []
    for c in circs:
        line, desc = _models(kit, (i.spec for i in c.instances))
        if c.name != "tg":
            ports = subckt_ports_in(read_text(c.netlist, "cell netlist"), c.name, c.netlist)
            pg = {p.name: (vdd if p.pg_type in (PgType.PRIMARY_POWER, PgType.NWELL) else 0.0)
                  for p in CELLS[c.name].pg_pins}
        for case, side in cases_of(c):
            if c.name == "tg":
                text = render_tg_deck(case, c, line, desc, vdd, temp, th)
            else:
                text = render_cell_deck(case, c, ports, side, pg, line, desc, vdd, temp, th)
            runs.append((c, case))
            tran.append(("tran", (text, case.label, c.vectors)))
    specs = sorted({i.spec for c in circs for i in c.instances})
    first = run_pool(_work, tran + [("table", (kit, s)) for s in specs], workers, "trajectories")
    trajs: list[Trajectory] = first[:len(tran)]
    tables = dict(zip(specs, first[len(tran):]))

    # Operating points: per instance, every distinct (rounded) point of its circuit's runs,
    # with the instance's junction geometry and without.
    tasks, index = [], []
    for c in circs:
        mine = [k for k, (cc, _) in enumerate(runs) if cc is c]
        for inst in c.instances:
            line, desc = _models(kit, [inst.spec])
            uniq, inv = unique_points([_rows(trajs[k], inst) for k in mine])
            for junction in (True, False):
                label = f"trajectory points {c.name} {inst.name}{'' if junction else ' (no junction)'}"
                tasks.append(("points", (render_points(c.name, inst, uniq, junction, line, desc, vdd, temp),
                                         label, len(uniq))))
            index.append((inst, uniq, dict(zip(mine, inv))))
    second = run_pool(_work, tasks, workers, "trajectory points")
    kit_at: dict[tuple[int, str], tuple] = {}
    for j, (inst, uniq, inv) in enumerate(index):
        full, zero = second[2 * j], second[2 * j + 1]
        for k, sel in inv.items():
            kit_at[(k, inst.name)] = (full.i_d[sel], full.i_s[sel], zero.i_d[sel], zero.i_s[sel], full.i_on,
                                      uniq[sel])

    results: list[SwingResult | OffResult] = []
    for k, (c, case) in enumerate(runs):
        rows = {i.name: kit_at[(k, i.name)][5] for i in c.instances}
        kit_t = [(i.name, kit_at[(k, i.name)][0], kit_at[(k, i.name)][1]) for i in c.instances]
        zero_t = [(i.name, kit_at[(k, i.name)][2], kit_at[(k, i.name)][3]) for i in c.instances]
        tab_t = _table_terms(tables, c.instances, rows)
        devs = [_device_result(i, trajs[k].t, kd, ks, td, ts, zd, zs, kit_at[(k, i.name)][4], rows[i.name])
                for i, (_, kd, ks), (_, td, ts), (_, zd, zs) in zip(c.instances, kit_t, tab_t, zero_t)]
        if case.swing:
            results.append(_swing(case, c, trajs[k], devs, kit_t, tab_t, zero_t, tables, rows, vdd, th))
        else:
            results.append(_off(case, c, trajs[k], devs, kit_t, tab_t))
    return results


# -- report ----------------------------------------------------------------------------------
def _pct(x: float, digits: int = 2) -> str:
    return f"{100 * x:+.{digits}f}" if np.isfinite(x) else ("+inf" if x > 0 else "-inf")


def _worst_device(devs) -> str:
    d = max(devs, key=lambda d: d.on.worst)
    loc = max((x for x in devs if x.local is not None), key=lambda x: x.local.worst, default=None)
    text = f"{100 * d.on.worst:.2f} % of I_on ({d.instance})"
    if loc is not None:
        text += f"; {100 * loc.local.worst:.2f} % local ({loc.instance})"
    return text


def format_section(results: list[SwingResult | OffResult], bar: float = BAR) -> list[str]:
    """Markdown lines of the trajectory section of reports/devices.md (pure)."""
    swings = [r for r in results if isinstance(r, SwingResult)]
    offs = [r for r in results if isinstance(r, OffResult)]
    lines = ["## Trajectories", "",
             "Every device of bw_nand2_1 and bw_nor2_1 (each input rising and falling, the other input at its "
             "non-controlling value) and of a transmission gate (the nfet_01v8 and pfet_01v8_hvt of "
             f"{TG_DEVICES_FROM} in parallel, gate on and gate off) in an ngspice transient: input transition "
             f"{TRANSITION * 1e12:g} ps at the header's slew trip points, load {CELL_LOAD * 1e15:g} fF (cells) "
             f"and {TG_LOAD * 1e15:g} fF (transmission gate), steps of at most {T_MAX * 1e12:g} ps. At each "
             "(vd, vg, vs, vb) a device visits, the kit's currents into drain and source come from an "
             "operating-point deck of that instance (its own w, l, ad, as, pd, ps, nrd, nrs, sa, sb; one op "
             "per point), the table's from the table of its own device, size, nrd, nrs, sa and sb.", "",
             "Implied delay error (quasi-static): with the table's net DC current into the output, the charge "
             "moved in each step takes dt * I_kit / I_table; the change of the time from the earlier of the "
             f"input's 50 % crossing and the output's first {100 * DEPARTURE:g} % departure to the output's "
             "50 % crossing, over the delay (input 50 % to output 50 %); positive when the table is slower. "
             f"Bar: |implied delay error| <= {100 * bar:g} % on every edge of the cells and the gate-on "
             "transmission gate (the output node). Internal nodes are reported: the table's net-current error "
             "there moves the node to a quasi-equilibrium shift, whose effect on the output current gives the "
             "output's implied delay error with that node moved ('stack': every internal node moved).", "",
             "| cell | input | edge | node | delay (ps) | implied delay error % | worst device current error "
             "| verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for r in swings:
        c = r.case
        edge = f"{c.in_edge.value} -> {c.out_edge.value}"
        verdict = "pass" if not r.failures(bar) else "FAIL"
        extra = (f" (stack {_pct(r.output.implied_stack, 3)})" if r.internal else "")
        lines.append(f"| {c.circuit} | {c.pin} ({c.side}) | {edge} | {r.output.node} | {r.delay * 1e12:.2f} | "
                     f"{_pct(r.output.implied, 3)}{extra} | {_worst_device(r.devices)} | {verdict} |")
        for x in r.internal:
            lines.append(f"| | | | {x.node} (internal) | | {_pct(x.implied, 3)} (node moved up to "
                         f"{x.shift * 1e3:.2f} mV) | net {100 * x.net.worst:.2f} % of I_on | reported |")
    if offs:
        lines += ["", "Gate-off transmission gate (no delay; reported): the output drift the net DC current "
                  f"puts on the {TG_LOAD * 1e15:g} fF load alone over the run (an upper bound: the devices' "
                  "own capacitance only adds), table against kit, and the off-current error.", "",
                  "| input edge | run (ps) | kit drift (mV) | table drift (mV) | table - kit (mV) | "
                  "transient's own change (mV) | worst off-current error (of I_on) |",
                  "|---|---|---|---|---|---|---|"]
        for r in offs:
            lines.append(f"| {r.case.in_edge.value} | {r.duration * 1e12:.0f} | {r.drift_kit * 1e3:.3g} | "
                         f"{r.drift_table * 1e3:.3g} | {r.drift_error * 1e3:+.3g} | {r.drift_sim * 1e3:.3g} | "
                         f"{max(d.on.worst for d in r.devices):.3g} |")
    # per device, worst over the runs of its circuit
    lines += ["", "Per device, over every run of its circuit: |table - kit| relative to the instance's "
              "on-current (time-weighted rms and worst, from the ramp's start to the end of the run), and "
              f"relative to the point's own current where that is at least {100 * LOCAL_FLOOR:g} % of the "
              "on-current.", "",
              "| cell | device | kit device | W/L (um) | I_on (uA) | rms % of I_on | worst % of I_on | worst at "
              "(vd, vg, vs, vb) V | worst % local |",
              "|---|---|---|---|---|---|---|---|---|"]
    seen: dict[tuple[str, str], list[DeviceResult]] = {}
    for r in results:
        for d in r.devices:
            seen.setdefault((r.case.circuit, d.instance), []).append(d)
    for (circ, name), ds in seen.items():
        w = max(ds, key=lambda d: d.on.worst)
        rms = max(d.on.rms for d in ds)
        loc = [d.local.worst for d in ds if d.local is not None]
        at = ", ".join(f"{v:.3f}" for v in w.worst_at)
        lines.append(f"| {circ} | {name} | {w.spec.short} | {w.spec.w * 1e6:.2f}/{w.spec.l * 1e6:.2f} | "
                     f"{w.i_on * 1e6:.1f} | {100 * rms:.2f} | {100 * w.on.worst:.2f} | ({at}) | "
                     f"{f'{100 * max(loc):.2f}' if loc else '-'} |")
    junction = max(d.junction for r in results for d in r.devices)
    jd = max(abs(r.output.junction_implied) for r in swings) if swings else 0.0
    verdict = ("changes nothing at the solver's bar" if jd <= JUNCTION_SHARE * bar
               else "is not negligible at the solver's bar")
    lines += ["", f"Junction geometry: the same points with ad = as = pd = ps = 0 (as the "
              f"tables are built) differ from the instances' own geometry by at most {junction:.2g} of the "
              f"device's on-current, and change the implied delay by at most {100 * jd:.2g} % of the delay "
              f"(bar {100 * bar:g} %; negligible below {100 * JUNCTION_SHARE:g} % of it): the junction "
              f"geometry {verdict}."]
    return lines
