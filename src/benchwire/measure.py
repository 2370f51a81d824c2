"""Waveform measurements as pure functions on (t, v) arrays, SI units throughout."""
from __future__ import annotations

import enum
from dataclasses import dataclass

import numpy as np

from .errors import CheckError


class Edge(enum.Enum):
    RISE = "rise"
    FALL = "fall"

    @property
    def opposite(self) -> "Edge":
        return Edge.FALL if self is Edge.RISE else Edge.RISE


@dataclass(frozen=True)
class Thresholds:
    """Trip points as fractions of the supply (Liberty's ``*_pct_*`` / 100).

    Attributes
    ----------
    input_rise, input_fall, output_rise, output_fall : float
        Delay trip points.
    slew_lower_rise, slew_upper_rise, slew_lower_fall, slew_upper_fall : float
        Transition trip points.
    slew_derate : float
        ``slew_derate_from_library``: a table transition ``s`` stands for a
        threshold-to-threshold time of ``s * slew_derate``.
    """

    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0

    def slew_band(self, edge: Edge) -> tuple[float, float]:
        """(lower, upper) transition trip points of ``edge``."""
        if edge is Edge.RISE:
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall

    def input_trip(self, edge: Edge) -> float:
        return self.input_rise if edge is Edge.RISE else self.input_fall

    def output_trip(self, edge: Edge) -> float:
        return self.output_rise if edge is Edge.RISE else self.output_fall

    def ramp_time(self, transition: float, edge: Edge) -> float:
        """Full-swing (0 to 100 %) time of a linear ramp whose table transition is ``transition`` (s)."""
        lo, hi = self.slew_band(edge)
        return transition * self.slew_derate / (hi - lo)


def crossing_time(t: np.ndarray, v: np.ndarray, level: float, edge: Edge, after: float = 0.0) -> float:
    """First time after ``after`` at which ``v`` crosses ``level`` in direction ``edge``.

    Linear interpolation between samples.

    Parameters
    ----------
    t, v : ndarray
        Time (s) and voltage (V), same length, ``t`` increasing.
    level : float
        Voltage (V).
    edge : Edge
        Rising or falling crossing.
    after : float
        Ignore crossings before this time (s).

    Raises
    ------
    CheckError
        If there is no such crossing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length >= 2")
    a, b = v[:-1] - level, v[1:] - level
    hit = (a < 0) & (b >= 0) if edge is Edge.RISE else (a > 0) & (b <= 0)
    idx = np.flatnonzero(hit)
    tc = t[idx] + a[idx] / (a[idx] - b[idx]) * (t[idx + 1] - t[idx])
    tc = tc[tc >= after]
    if tc.size == 0:
        raise CheckError(f"no {edge.value} crossing of {level:.4g} V after {after:.4g} s")
    return float(tc[0])


def delay(t, vin, vout, vdd: float, in_edge: Edge, out_edge: Edge, th: Thresholds, after: float = 0.0) -> float:
    """Propagation delay (s) from the input's to the output's delay trip point."""
    t_in = crossing_time(t, vin, th.input_trip(in_edge) * vdd, in_edge, after)
    t_out = crossing_time(t, vout, th.output_trip(out_edge) * vdd, out_edge, after)
    return t_out - t_in


def transition(t, v, vdd: float, edge: Edge, th: Thresholds, after: float = 0.0) -> float:
    """Table transition (s): threshold-to-threshold time divided by the slew derate."""
    lo, hi = th.slew_band(edge)
    first, second = (lo, hi) if edge is Edge.RISE else (hi, lo)
    t1 = crossing_time(t, v, first * vdd, edge, after)
    t2 = crossing_time(t, v, second * vdd, edge, t1)
    return (t2 - t1) / th.slew_derate


def charge(t, i, t_start: float, t_stop: float) -> float:
    """Charge (C) of current ``i`` (A) integrated by the trapezoid rule over [t_start, t_stop]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window [{t_start}, {t_stop}] s outside the waveform [{t[0]}, {t[-1]}] s")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def charge_to_trip(t, v, i, vdd: float, edge: Edge, frac: float, t_start: float) -> float:
    """Equivalent capacitance (F) from the charge a pin takes until it crosses ``frac * vdd``.

    ``i`` (A) is the current into the pin; the charge from ``t_start`` to the
    crossing is divided by the voltage the pin moved in that time.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_x = crossing_time(t, v, frac * vdd, edge, t_start)
    dv = frac * vdd - float(np.interp(t_start, t, v))
    if abs(dv) < 1e-3 * vdd:
        raise CheckError(f"pin moved only {dv:.3g} V before its trip point")
    return charge(t, i, t_start, t_x) / dv
