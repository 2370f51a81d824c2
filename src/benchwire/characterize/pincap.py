"""Input pin capacitance per edge: the delay-matched equivalent capacitor through a drive resistor.

Method. The pin is driven from a fast source ramp through ``R_DRIVE``; the delay
from the source's to the pin's delay trip point (50 %) is measured, and the
linear capacitor that gives the same delay behind the same resistor and ramp is
solved in closed form (:func:`tau_from_delay`). That capacitor is what an STA
tool needs for the driver's delay: the load under which the driving cell's
output reaches its trip point at the simulated time. Each input edge is its own
run, so the Miller charge that arrives before the trip point appears in the edge
where it acts (full-swing charge cannot show it: it is the same for both edges).

Why the 50 % point, measured: matched at the far slew trip point (80 % rising,
20 % falling) the value depends on the driver's waveform, not only on the pin:
behind a bw_inv_1 driver instead of the resistor it moved by up to 37 %
(bw_inv_4 falling), where the 50 % match moved by at most 6 %. The price is
known: the Miller charge after the trip point is not in a single NLDM value, so
OpenSTA's slews of real receivers come out short and its path and ring delays
some 5 to 8 % fast (reports/path.json, reports/ring.json).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..errors import CheckError, SpiceError
from ..measure import Edge, Thresholds, crossing_time
from ..spice.models import ModelSet
from ..spice.netlist import subckt_ports
from ..spice.runner import render, run_deck, template_text
from .tasks import Supply

#: Drive resistance (ohm) between the source and the pin.
R_DRIVE = 20e3
#: Full-swing time of the source ramp (s).
SOURCE_RAMP = 10e-12
#: Output load (F) while the pin capacitance is measured: about one inverter input.
PIN_CAP_LOAD = 5e-15
#: Start of the source ramp (s).
T_START = 20e-12
#: Largest pin capacitance (F) the window is sized for; a slower pin fails loudly.
C_BOUND = 40e-15


def rc_ramp_response(t, tau: float, ramp: float) -> np.ndarray:
    """Normalised voltage (0..1) of a capacitor charged through R by a 0..1 ramp of length ``ramp``.

    Parameters
    ----------
    t : array_like
        Time after the ramp starts (s).
    tau : float
        R C (s).
    ramp : float
        Ramp duration (s), > 0.
    """
    t = np.asarray(t, float)
    during = t / ramp - tau / ramp * (1.0 - np.exp(-np.clip(t, 0, None) / tau))
    after = 1.0 - tau / ramp * (1.0 - np.exp(-ramp / tau)) * np.exp(-np.clip(t - ramp, 0, None) / tau)
    return np.where(t <= 0, 0.0, np.where(t <= ramp, during, after))


def rc_ramp_crossing(tau: float, ramp: float, frac: float) -> float:
    """Time (s) after the source ramp starts at which the capacitor reaches ``frac`` of the swing."""
    if tau <= 0 or ramp <= 0 or not 0 < frac < 1:
        raise ValueError(f"need tau > 0, ramp > 0, 0 < frac < 1 (got {tau}, {ramp}, {frac})")
    hi = ramp + 40.0 * tau
    return brentq(lambda x: float(rc_ramp_response(x, tau, ramp)) - frac, 0.0, hi, xtol=1e-18, rtol=1e-12)


def rc_ramp_delay(tau: float, ramp: float, frac: float = 0.5) -> float:
    """Delay (s) from the source ramp's ``frac`` crossing to the capacitor's, for R C = ``tau``."""
    return rc_ramp_crossing(tau, ramp, frac) - frac * ramp


def tau_from_crossing(t_cross: float, ramp: float, frac: float) -> float:
    """R C (s) whose :func:`rc_ramp_crossing` at ``frac`` equals ``t_cross`` (s); bracketed root finding."""
    if t_cross <= frac * ramp:
        raise CheckError(f"crossing {t_cross:.4g} s is not after the source's own: no capacitor gives it")
    lo, hi = 1e-18, max(t_cross, ramp)
    for _ in range(60):
        if rc_ramp_crossing(hi, ramp, frac) > t_cross:
            break
        hi *= 2.0
    else:
        raise CheckError(f"crossing {t_cross:.4g} s: no R C found below {hi:.4g} s")
    return brentq(lambda tau: rc_ramp_crossing(tau, ramp, frac) - t_cross, lo, hi, xtol=1e-20, rtol=1e-12)


def tau_from_delay(delay: float, ramp: float, frac: float = 0.5) -> float:
    """R C (s) whose :func:`rc_ramp_delay` equals ``delay`` (s)."""
    if delay <= 0:
        raise CheckError(f"delay {delay:.4g} s is not positive: no capacitor gives it")
    return tau_from_crossing(delay + frac * ramp, ramp, frac)


@dataclass(frozen=True)
class PinCapTask:
    """One pin, one edge: a single ngspice transient of the pin behind ``r_drive``.

    Attributes
    ----------
    cell, netlist : str
        Subcircuit and the netlist holding it.
    pin : str
        Input pin measured.
    edge : Edge
        Direction of the pin's transition.
    output : str
        Output pin, loaded with ``load`` (F).
    side_inputs : tuple
        (pin, level 0/1) of the other inputs: the non-controlling values of the
        pin's arc, so the output switches as it does in use.
    """

    cell: str
    netlist: str
    pin: str
    edge: Edge
    output: str
    supply: Supply
    thresholds: Thresholds
    models: ModelSet
    side_inputs: tuple[tuple[str, int], ...] = ()
    load: float = PIN_CAP_LOAD
    r_drive: float = R_DRIVE
    ramp: float = SOURCE_RAMP
    reltol: float = 1e-4

    @property
    def name(self) -> str:
        return f"{self.cell}:{self.pin}{self.edge.value}:pin_cap:r={self.r_drive:.4g}:load={self.load:.4g}"


@dataclass(frozen=True)
class PinCapPoint:
    """Result of one :class:`PinCapTask`: ``delay`` (s) and the equivalent ``capacitance`` (F);
    ``netlist_sha`` is the SHA-256 of the cell netlist as the run read it."""

    task: PinCapTask
    delay: float
    capacitance: float
    cached: bool = False
    netlist_sha: str = ""


def render_pin_cap_deck(task: PinCapTask) -> str:
    """The deck of ``task``, from ``templates/pin_cap_rc.sp``."""
    ports = subckt_ports(Path(task.netlist), task.cell)
    pins = {p.upper() for p in ports}
    for need in (task.pin, task.output, *(p for p, _ in task.side_inputs)):
        if need.upper() not in pins:
            raise SpiceError(f"{task.netlist}: subckt {task.cell} has no port {need}")
    vdd = task.supply.vdd
    rising = task.edge is Edge.RISE
    t_end = T_START + task.ramp
    tstop = t_end + 6.0 * task.r_drive * C_BOUND
    tmax = 0.5e-12
    side = "\n".join(f"V{p.lower()} {p.lower()} 0 {vdd if lvl else 0}" for p, lvl in task.side_inputs)
    return render(
        template_text("pin_cap_rc.sp"),
        cell=task.cell, pin=task.pin, edge=task.edge.value, r_drive=f"{task.r_drive:.6g}",
        load=f"{task.load:.6g}", model_set=task.models.description, models=task.models.line(),
        netlist=Path(task.netlist).resolve(), temp=task.supply.temp, reltol=task.reltol, vdd=vdd,
        v_start=0 if rising else vdd, v_end=vdd if rising else 0, t_start=f"{T_START:.6g}",
        t_end=f"{t_end:.6g}", pin_node=task.pin.lower(), side_sources=side,
        dut_nodes=" ".join(p.lower() for p in ports),
        loads=f"Cload {task.output.lower()} 0 {task.load:.6g}",
        tstep=f"{tmax:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}",
    )


def delay_matched_capacitance(t, v_src, v_pin, vdd: float, edge: Edge, frac: float,
                              r_drive: float, ramp: float, pin: str = "pin") -> tuple[float, float]:
    """(delay in s, equivalent capacitance in F) from the source and pin waveforms (pure).

    The delay runs from the source's 50 % crossing to the pin's crossing of
    ``frac`` of its swing (rising: ``frac * vdd``; falling: ``(1 - frac) * vdd``),
    and the capacitor is matched at that crossing. A missing crossing names the
    source or ``pin`` and the voltage it reached.
    """
    t_src = crossing_time(t, v_src, 0.5 * vdd, edge, node="source src")
    level = frac * vdd if edge is Edge.RISE else (1.0 - frac) * vdd
    t_pin = crossing_time(t, v_pin, level, edge, after=t_src - 0.5 * ramp, node=f"input {pin}")
    d = t_pin - t_src
    return d, tau_from_crossing(d + 0.5 * ramp, ramp, frac) / r_drive


def run_pin_cap_task(task: PinCapTask) -> PinCapPoint:
    """Run one pin-capacitance deck and measure it; errors name the deck."""
    res = run_deck(render_pin_cap_deck(task), task.name)
    w = res.waves
    try:
        d, c = delay_matched_capacitance(w["time"], w["v(src)"], w[f"v({task.pin.lower()})"], task.supply.vdd,
                                         task.edge, task.thresholds.input_trip(task.edge), task.r_drive,
                                         task.ramp, task.pin.lower())
    except CheckError as exc:
        raise SpiceError(f"deck {task.name} ({res.deck}): {exc}") from None
    return PinCapPoint(task=task, delay=d, capacitance=c, cached=res.cached, netlist_sha=res.digest_of(task.netlist))
