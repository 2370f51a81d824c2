"""DC sweep decks of one FET and their results as arrays in n-type, bulk-referenced coordinates.

Every table works in *n-type coordinates*: each terminal voltage is taken relative to
the bulk and multiplied by the polarity (+1 nfet, -1 pfet), and the drain current by the
polarity too, so a pfet is tabulated as the nfet-like device it mirrors. The sweep varies
the gate ``vg``, the channel's mean potential ``vm = (vs + vd) / 2`` and half the
drain-source voltage ``vh``: the drain sits at ``vm + vh``, the source at ``vm - vh``.
One deck per :class:`.spec.DeviceSpec` (device, size and the instance parameters that change the
current, passed to the kit subcircuit) holds every sweep (one model load):

1. the channel conductance at Vds = 0 at every (vg, vm) node, from the antisymmetric
   part of the terminal currents at two small Vds (Richardson extrapolation to Vds = 0),
   and each terminal's own current to the bulk (junction and gate-induced leakage) at
   Vds = 0, where the channel carries none, at every gate node and every 12.5 mV of the
   terminal's potential;
2. the drain current over Vds >= 0 at every (vg, vm) node inside the voltage box (25 mV
   steps, and 5 mV steps up to 20 mV).

The decks run at the temperature the cells are characterised at: the kit header's
(:func:`device_temperature`).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import make_interp_spline

from ..errors import BenchwireError, SpiceError
from ..kit import Kit
from ..spice.models import model_set
from ..spice.runner import SpiceResult, render, run_deck
from ..templates import packaged
from .spec import POLARITY, DeviceSpec

#: Voltage box of the tables (V, n-type coordinates relative to the bulk): the rails
#: 0..1.8 V with margin for overshoot and for the harmonic bench's negative drain swing.
V_LO, V_HI = -0.5, 2.3
#: Node spacing in vg and vm (V).
V_STEP = 0.05
#: Step of vh (V): Vds in steps of 25 mV.
H_STEP = 0.0125
#: Extra half-Vds values (V) near Vds = 0: Vds = 5, 10, 15 and 20 mV.
H_FINE = (0.0025, 0.005, 0.0075, 0.01)
#: The two half-Vds values (V) of the conductance sweep; Vds = 1 mV and 0.5 mV.
H_SMALL = (5e-4, 2.5e-4)
#: Step (V) of the terminal potential in the leakage sweep (Vds = 0): a quarter of V_STEP, so
#: that every drain voltage of the 25 mV current sweep is a leakage node.
J_STEP = 0.0125
#: Simulator settings of every device deck (tight: the tables differentiate the currents);
#: the temperature is the kit header's, see :func:`device_temperature`.
SETTINGS = {"reltol": 1e-7, "abstol": 1e-15, "vntol": 1e-10, "gmin": 1e-15, "digits": 12}
#: Deep-off nodes of the current-floor measurement: gate at least OFF_MARGIN (V) below the
#: channel, channel from FLOOR_VM[0] to FLOOR_VM[1] (V, junctions reverse biased, inside the box).
OFF_MARGIN = 0.5
FLOOR_VM = (0.2, 1.9)
#: Columns every sweep block writes (after the sweep scale).
COLUMNS = "v(gn) v(m) v(h) i(ed) i(es)"


def grid(step: float = V_STEP) -> np.ndarray:
    """Node voltages (V): ``V_LO`` to ``V_HI`` in ``step`` (of vg and vm: ``V_STEP``)."""
    n = int(round((V_HI - V_LO) / step)) + 1
    return np.round(V_LO + step * np.arange(n), 10)


def h_max(vm: float) -> float:
    """Largest vh (V, a whole number of ``H_STEP``) keeping drain and source inside the box at ``vm``."""
    room = min(vm - V_LO, V_HI - vm)
    return float(np.floor(room / H_STEP + 1e-9) * H_STEP)


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def sweep_lines() -> tuple[str, str]:
    """Control lines of the two sweep parts of the deck (conductance, current)."""
    v = grid()
    lo, hi = _fmt(v[0]), _fmt(v[-1])
    write = f"wrdata waves.txt {COLUMNS}"
    cond = []
    for h in H_SMALL:
        cond += [f"alter vh dc = {_fmt(h)}", f"dc vm {lo} {hi} {_fmt(V_STEP)} vgn {lo} {hi} {_fmt(V_STEP)}", write]
    cond += ["alter vh dc = 0", f"dc vm {lo} {hi} {_fmt(J_STEP)} vgn {lo} {hi} {_fmt(V_STEP)}", write]
    cur = []
    for vm in v:
        top = h_max(float(vm))
        if top < H_STEP:
            continue
        cur += [f"alter vm dc = {_fmt(vm)}", f"dc vh 0 {_fmt(top)} {_fmt(H_STEP)} vgn {lo} {hi} {_fmt(V_STEP)}", write,
                f"dc vh {_fmt(H_FINE[0])} {_fmt(H_FINE[-1])} {_fmt(H_FINE[1] - H_FINE[0])} vgn {lo} {hi} {_fmt(V_STEP)}",
                write]
    return "\n".join(cond), "\n".join(cur)


def device_temperature(kit: Kit) -> float:
    """Temperature (degC) of the device decks: the kit header's, at which the cells are characterised."""
    from ..characterize.flow import DEFAULT_CORNER   # the characteriser's corner names the header
    from ..liberty.header import read_header
    return float(read_header(kit.hd_liberty(DEFAULT_CORNER)).operating_conditions.temperature)


def render_sweep(spec: DeviceSpec, models_line: str, model_desc: str, temp: float) -> str:
    """The complete sweep deck of ``spec`` at ``temp`` (degC)."""
    cond, cur = sweep_lines()
    return render(packaged("devices", "device_sweep.sp"), device=spec.device, w_um=_fmt(spec.w * 1e6),
                  l_um=_fmt(spec.l * 1e6), params=spec.param_text(),
                  polarity="nfet" if spec.polarity > 0 else "pfet",
                  pol=spec.polarity, model_set=model_desc, models=models_line,
                  conductance_sweeps=cond, current_sweeps=cur, temp=_fmt(temp), **SETTINGS)


@dataclass(frozen=True)
class SweepData:
    """What one sweep deck measured, in n-type coordinates (V, A).

    Attributes
    ----------
    spec : DeviceSpec
    v : ndarray
        Node voltages of vg and vm (V).
    g : ndarray, shape (n, n)
        Channel conductance at Vds = 0, ``g[i, j]`` at vg = v[i], vm = v[j] (S).
    vj : ndarray, shape (nj,)
        Terminal potentials of the leakage sweep (V), every ``J_STEP``.
    junction : ndarray, shape (n, nj)
        Current (A) into one source/drain terminal to the bulk, ``junction[i, j]`` with the
        gate at v[i] and the terminal at vj[j]: the junction and the gate-induced leakage
        (the terminal current at Vds = 0, where the channel carries none).
    vg, vm, vds, idrain : ndarray
        The current sweep: one entry per point with Vds >= 0 (V, V, V, A; drain current
        into the drain, junction included).
    key : str
        Cache key of the deck that made the data.
    floor : float
        The sweep's measured current resolution (A), see :func:`current_floor`.
    """

    spec: DeviceSpec
    v: np.ndarray
    g: np.ndarray
    vj: np.ndarray
    junction: np.ndarray
    vg: np.ndarray
    vm: np.ndarray
    vds: np.ndarray
    idrain: np.ndarray
    key: str
    floor: float


def parse_sweep(spec: DeviceSpec, waves: dict[str, np.ndarray], deck: str, key: str = "") -> SweepData:
    """Arrays of a sweep deck's ``waves`` (the columns of :data:`COLUMNS`, blocks appended).

    Raises
    ------
    SpiceError
        Naming ``deck`` when a column is missing or the blocks do not have the rows the
        deck asked for.
    """
    try:
        gn, m, h = (np.asarray(waves[c], float) for c in ("v(gn)", "v(m)", "v(h)"))
        i_d, i_s = (np.asarray(waves[c], float) for c in ("i(ed)", "i(es)"))
    except KeyError as exc:
        raise SpiceError(f"{deck}: sweep output lacks column {exc.args[0]!r}") from None
    for name, col in zip(COLUMNS.split(), (gn, m, h, i_d, i_s)):
        bad = np.flatnonzero(~np.isfinite(col))
        if bad.size:
            raise SpiceError(f"{deck}: column {name!r} holds {bad.size} non-finite value(s), first at row "
                             f"{bad[0]} ({col[bad[0]]})")
    v = grid()
    n = len(v)
    pol = spec.polarity
    # Currents into the device terminals, in n-type coordinates (an E source's current
    # flows from its + node through the source, i.e. out of the device terminal).
    into_d, into_s = -pol * i_d, -pol * i_s
    nb = n * n
    vj = grid(J_STEP)
    nj = n * len(vj)
    expect = 2 * nb + nj + sum(n * (int(round(h_max(float(vm)) / H_STEP)) + 1 + len(H_FINE))
                          for vm in v if h_max(float(vm)) >= H_STEP)
    if len(gn) != expect:
        raise SpiceError(f"{deck}: {len(gn)} sweep rows, the deck asked for {expect}")
    chans, sums = [], []
    for b, hs in enumerate(H_SMALL):
        sl = slice(b * nb, (b + 1) * nb)
        if not np.allclose(h[sl], hs, rtol=0, atol=1e-12):
            raise SpiceError(f"{deck}: conductance block {b} is not at vh = {hs} V")
        # dc vm ... vgn ...: vm is the inner loop; rows [i, j] are at vg = v[i], vm = v[j].
        if not (np.allclose(gn[sl].reshape(n, n)[:, 0], v, atol=1e-9)
                and np.allclose(m[sl].reshape(n, n)[0], v, atol=1e-9)):
            raise SpiceError(f"{deck}: conductance block {b} is not ordered vg outer, vm inner")
        # Channel current: antisymmetric part; junction current: symmetric part (per terminal).
        chans.append(((into_d[sl] - into_s[sl]) / 2).reshape(n, n))
        sums.append(((into_d[sl] + into_s[sl]) / 2).reshape(n, n))
    sl = slice(2 * nb, 2 * nb + nj)
    if not (np.allclose(h[sl], 0.0, rtol=0, atol=1e-12) and np.allclose(gn[sl].reshape(n, -1)[:, 0], v, atol=1e-9)
            and np.allclose(m[sl].reshape(n, -1)[0], vj, atol=1e-9)):
        raise SpiceError(f"{deck}: leakage block is not at vh = 0, vg outer on the node grid, vm inner "
                         f"every {J_STEP} V")
    junction = ((into_d[sl] + into_s[sl]) / 2).reshape(n, len(vj))
    # The antisymmetric part also holds the terminals' own (J(vm + h) - J(vm - h)) / 2 = J'(vm) h:
    # remove it, node by node (it matters where a junction is forward-biased, or the gate-induced
    # leakage rises, and the channel is off).
    slope = make_interp_spline(vj, junction, k=3, axis=1).derivative()(v)
    chans = [c - slope * hs for c, hs in zip(chans, H_SMALL)]
    floor = current_floor(v, chans)
    g1, g2 = chans[0] / (2 * H_SMALL[0]), chans[1] / (2 * H_SMALL[1])
    # Richardson: the conductance estimate is g + c Vds + O(Vds^2); remove the linear term.
    ratio = H_SMALL[0] / H_SMALL[1]
    g = (ratio * g2 - g1) / (ratio - 1.0)
    rest = slice(2 * nb + nj, None)
    return SweepData(spec=spec, v=v, g=g, vj=vj, junction=junction, vg=np.round(gn[rest], 10),
                     vm=np.round(m[rest], 10), vds=np.round(2 * h[rest], 10), idrain=into_d[rest], key=key,
                     floor=floor)


def current_floor(v: np.ndarray, chans: list[np.ndarray]) -> float:
    """The sweep's current resolution (A), measured on its own deep-off nodes.

    Where the gate is at least ``OFF_MARGIN`` below the channel and the junctions are reverse
    biased (vm from ``FLOOR_VM[0]`` to ``FLOOR_VM[1]``), the channel current at the small Vds of
    the conductance sweep lies far below anything ngspice resolves: the antisymmetric
    current there is the simulator's own rounding (the terminal current of a device with
    series resistances is resolved to about eps * V / R, some 1e-18 A). Its largest magnitude
    over those nodes and both steps is the floor.

    Parameters
    ----------
    v : ndarray
        Node voltages (V).
    chans : list of ndarray, shape (n, n)
        Antisymmetric terminal currents (A) at each conductance step, ``[i, j]`` at vg = v[i], vm = v[j].
    """
    gg, mm = np.meshgrid(v, v, indexing="ij")
    off = (gg <= mm - OFF_MARGIN) & (mm >= FLOOR_VM[0]) & (mm <= FLOOR_VM[1])
    if not off.any():
        raise BenchwireError("no deep-off node to measure the current floor on")
    return float(max(np.max(np.abs(c[off])) for c in chans))


def model_line(kit: Kit, spec: DeviceSpec) -> tuple[str, str]:
    """(``.include`` line, description) of a model subset holding only ``spec``'s device and size."""
    ms = model_set(kit, "tt", (spec.device,), [spec.geometry])
    return ms.line(), ms.description


def run_sweep(kit: Kit, spec: DeviceSpec) -> SweepData:
    """Run (or take from the cache) the sweep deck of ``spec`` and parse it.

    Raises
    ------
    SpiceError
        Naming the deck on a failed or non-converged run, or a non-finite value in its output.
    """
    line, desc = model_line(kit, spec)
    text = render_sweep(spec, line, desc, device_temperature(kit))
    res: SpiceResult = run_deck(text, f"sweep {spec.name}")
    return parse_sweep(spec, res.waves, str(res.deck), key=res.folder.name)
