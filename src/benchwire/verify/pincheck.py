"""Second method for input pin capacitance: charge of a ramped pin up to its delay trip point.

The pin is driven by an ideal linear ramp (the arc deck), and the charge it takes
until it crosses its delay trip point (50 %, where the characterised value is
matched), over the voltage it moved, is its capacitance for that edge. The Miller share depends on the input slew, so the
ramp is given the 20-80 % time that the characterisation's drive resistor
would give a capacitor of the size found: starting from :data:`CHECK_TRANSITION`,
:data:`SLEW_STEPS` fixed-point steps, each its own ngspice run. Nothing of the
delay-matched method (its deck, resistor run or result) is used.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

from ..characterize.nldm import Conditions
from ..characterize.pincap import PIN_CAP_LOAD, R_DRIVE
from ..characterize.tasks import COMBINATIONAL, ENABLE, T_START, ArcTask, render_arc_deck
from ..cells import Cell
from ..errors import CheckError, SpiceError
from ..measure import Edge, charge_to_trip
from ..spice.runner import run_deck

#: First input transition (s) of the ramp driving the pin: about the 20-80 % time
#: the drive resistor gives an inverter input.
CHECK_TRANSITION = 50e-12
#: Fixed-point steps matching the ramp's transition to the resistor-driven slew.
SLEW_STEPS = 2


@dataclass(frozen=True)
class ChargeCheck:
    """Capacitance (F) of one pin and edge by the charge method."""

    pin: str
    edge: Edge
    capacitance: float
    transition: float = 0.0


def charge_tasks(cell: Cell, netlist, cond: Conditions) -> list[ArcTask]:
    """One arc deck per input pin and edge, at :data:`CHECK_TRANSITION` and the pin-capacitance load, the
    other inputs in the state of the pin's first arc (as its characterised capacitance has them).

    An edge that arc does not run (an enable pin's rise) gets a plain deck: only the pin is measured."""
    tasks = []
    for pin in cell.inputs:
        arc = next(a for a in cell.arcs if a.related_pin == pin.name)
        for edge in (Edge.RISE, Edge.FALL):
            case = next((c for c in arc.all_cases if c.in_edge is edge and c.side_inputs == arc.side_inputs), None)
            kind = ENABLE if case is not None and arc.timing_type.value == ENABLE else COMBINATIONAL
            tasks.append(ArcTask(cell=cell.name, netlist=str(netlist), related_pin=pin.name, pin=arc.pin,
                                 in_edge=edge, out_edge=case.out_edge if case else edge,
                                 transition=CHECK_TRANSITION, load=PIN_CAP_LOAD, supply=cond.supply,
                                 thresholds=cond.thresholds, models=cond.models, side_inputs=arc.side_inputs,
                                 kind=kind))
    return tasks


def rc_transition(tau: float, task: ArcTask) -> float:
    """Table transition (s) of an R C (``tau``, s) charged by a step: its slew-band time over the derate."""
    lo, hi = task.thresholds.slew_band(task.in_edge)
    if task.in_edge is Edge.FALL:
        lo, hi = 1.0 - hi, 1.0 - lo
    return tau * math.log((1.0 - lo) / (1.0 - hi)) / task.thresholds.slew_derate


def charge_once(task: ArcTask) -> float:
    """Capacitance (F) of the pin of ``task`` from one arc deck: charge to the delay trip point."""
    res = run_deck(render_arc_deck(task), task.name)
    w = res.waves
    node = task.related_pin.lower()
    try:
        c = charge_to_trip(w["time"], w[f"v({node})"], -w["i(vin)"], task.supply.vdd, task.in_edge,
                           task.thresholds.input_trip(task.in_edge), T_START, node=f"input {node}")
    except CheckError as exc:
        raise SpiceError(f"deck {task.name} ({res.deck}): {exc}") from None
    return abs(c)


def run_charge_check(task: ArcTask, steps: int = SLEW_STEPS, r_drive: float = R_DRIVE) -> ChargeCheck:
    """Charge-method capacitance of ``task``'s pin, at the slew ``r_drive`` gives it (fixed point)."""
    c = charge_once(task)
    for _ in range(steps):
        task = dataclasses.replace(task, transition=rc_transition(r_drive * c, task))
        c = charge_once(task)
    return ChargeCheck(task.related_pin, task.in_edge, c, task.transition)
