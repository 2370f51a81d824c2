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


#: Units of a time in a message, largest first: (name, seconds).
_TIME_UNITS = (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15))


def format_time(t: float) -> str:
    """A time (s) for a message: three significant digits in s, ms, us, ns, ps or fs (``"3.2 ns"``)."""
    if t == 0 or not np.isfinite(t):
        return f"{t:.3g} s"
    name, scale = next(((n, k) for n, k in _TIME_UNITS if abs(t) >= k * (1 - 5e-4)), _TIME_UNITS[-1])
    return f"{t / scale:.3g} {name}"


class CrossingError(CheckError):
    """A waveform without the crossing sought: the message says what it did instead.

    Attributes
    ----------
    level : float
        Level sought (V).
    edge : Edge
        Direction sought.
    after : float
        Start of the search (s).
    reached : float or None
        Highest voltage (rise) or lowest (fall) from ``after`` to the end (V); None when
        the waveform ends before ``after``.
    at : float or None
        First time ``reached`` was reached (s).
    end : float
        End of the waveform (s).
    node : str
        What the waveform is (``"output y"``); empty when the caller did not say.
    """

    def __init__(self, level: float, edge: Edge, after: float, reached: float | None, at: float | None,
                 end: float, start_value: float | None = None, node: str = ""):
        self.level, self.edge, self.after, self.reached, self.at, self.end = level, edge, after, reached, at, end
        self.start_value, self.node = start_value, node
        super().__init__(self._text())

    def _text(self) -> str:
        lvl, edge = f"{self.level:.4g} V", self.edge.value
        after, end = format_time(self.after), format_time(self.end)
        who = f"{self.node}: " if self.node else ""
        if self.reached is None:
            return f"{who}no {edge} crossing of {lvl} after {after}: the waveform ends at {end}"
        rise = self.edge is Edge.RISE
        if (self.reached >= self.level) if rise else (self.reached <= self.level):
            # the level was passed before ``after`` (or at it) and not crossed again the way sought
            return (f"{who}no {edge} crossing of {lvl} after {after}: already at {self.start_value:.3g} V then, "
                    f"{'above' if rise else 'below'} it (end of the waveform {end})")
        got, by = f"{self.reached:.3g} V", format_time(self.at)
        if self.node:
            moved = "reached" if rise else "came down to"
            return (f"{self.node} {moved} {got} of {lvl} by {by} "
                    f"(no {edge} crossing after {after}; end of the waveform {end})")
        bound = "reached {} at most" if rise else "came down to {} at lowest"
        return f"no {edge} crossing of {lvl} after {after}: {bound.format(got)}, by {by} (end of the waveform {end})"


def crossing_time(t: np.ndarray, v: np.ndarray, level: float, edge: Edge, after: float = 0.0,
                  node: str = "") -> float:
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
    node : str
        What ``v`` is (``"output y"``), named in the error.

    Raises
    ------
    CrossingError
        A :class:`~benchwire.errors.CheckError`, if there is no such crossing; its message
        gives the highest (rise) or lowest (fall) voltage reached after ``after``, when,
        and the end of the waveform.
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
        raise _no_crossing(t, v, level, edge, after, node)
    return float(tc[0])


def _no_crossing(t: np.ndarray, v: np.ndarray, level: float, edge: Edge, after: float, node: str) -> CrossingError:
    """The error of :func:`crossing_time` when ``v`` does not cross: what it reached, and when."""
    win = np.flatnonzero(t >= after)
    if win.size == 0:
        return CrossingError(level, edge, after, None, None, float(t[-1]), node=node)
    k = win[np.argmax(v[win]) if edge is Edge.RISE else np.argmin(v[win])]
    return CrossingError(level, edge, after, float(v[k]), float(t[k]), float(t[-1]),
                         float(np.interp(after, t, v)), node)


def delay(t, vin, vout, vdd: float, in_edge: Edge, out_edge: Edge, th: Thresholds, after: float = 0.0,
          nodes: tuple[str, str] = ("input", "output")) -> float:
    """Propagation delay (s) from the input's to the output's delay trip point.

    ``nodes`` names the input and the output waveform in a missing crossing's error.
    """
    t_in = crossing_time(t, vin, th.input_trip(in_edge) * vdd, in_edge, after, nodes[0])
    t_out = crossing_time(t, vout, th.output_trip(out_edge) * vdd, out_edge, after, nodes[1])
    return t_out - t_in


def transition(t, v, vdd: float, edge: Edge, th: Thresholds, after: float = 0.0, node: str = "") -> float:
    """Table transition (s): threshold-to-threshold time divided by the slew derate.

    ``node`` names the waveform in a missing crossing's error.
    """
    lo, hi = th.slew_band(edge)
    first, second = (lo, hi) if edge is Edge.RISE else (hi, lo)
    t1 = crossing_time(t, v, first * vdd, edge, after, node)
    t2 = crossing_time(t, v, second * vdd, edge, t1, node)
    return (t2 - t1) / th.slew_derate


def charge(t, i, t_start: float, t_stop: float) -> float:
    """Charge (C) of current ``i`` (A) integrated by the trapezoid rule over [t_start, t_stop]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window [{t_start}, {t_stop}] s outside the waveform [{t[0]}, {t[-1]}] s")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def charge_to_trip(t, v, i, vdd: float, edge: Edge, frac: float, t_start: float, node: str = "") -> float:
    """Equivalent capacitance (F) from the charge a pin takes until it crosses ``frac * vdd``.

    ``i`` (A) is the current into the pin; the charge from ``t_start`` to the
    crossing is divided by the voltage the pin moved in that time. ``node`` names
    the pin's waveform in a missing crossing's error.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_x = crossing_time(t, v, frac * vdd, edge, t_start, node)
    dv = frac * vdd - float(np.interp(t_start, t, v))
    if abs(dv) < 1e-3 * vdd:
        raise CheckError(f"pin moved only {dv:.3g} V before its trip point")
    return charge(t, i, t_start, t_x) / dv


def current_release(t, i, t_trip: float, fraction: float, t_on: float, settled: float = 0.2e-9,
                    node: str = "") -> float:
    """Time (s) from ``t_trip`` to the driver's current falling for the last time through ``fraction`` of
    its on-value.

    The three-state disable criterion: the current into an output held at the opposite rail by an ideal
    source, taken in the direction the cell drove it before the edge (its value at ``t_on``); the
    output counts as released once that current has fallen through ``fraction`` of the on-value for
    the last time (a current against the drive, such as an enable edge coupling onto the held output,
    helps the source that now holds it: no contention). The last crossing, not the first: such a kick
    can carry the current through the fraction and back before the driver turns off.

    Parameters
    ----------
    t, i : ndarray
        Time (s) and current (A), same length, ``t`` increasing.
    t_trip : float
        When the disabling input crossed its trip point (s): the time is counted from there, and is
        negative when the current falls first (a slow edge that the cell's own inverter turns
        before the input reaches its trip point).
    fraction : float
        Fraction of the on-current, in (0, 1).
    t_on : float
        Time at which the on-current is read (s), before the edge; the search starts there.
    settled : float
        The current must stay below the fraction over this last stretch of the waveform (s), else
        the output is not released within the run.
    node : str
        What ``i`` is, named in the error.

    Raises
    ------
    CheckError
        When the on-current is zero, or the current is not below the fraction over the last
        ``settled`` of the run (the message says how high it was).
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"fraction {fraction} not in (0, 1)")
    on = float(np.interp(t_on, t, i))
    who = node or "current"
    if on == 0.0 or not np.isfinite(on):
        raise CheckError(f"{who}: no on-current at {format_time(t_on)} ({on:.3g} A)")
    d = i / on                                         # 1 before the edge, in the direction of the drive
    tail = t >= t[-1] - settled
    if np.max(d[tail]) >= fraction:
        raise CheckError(f"{who}: still {np.max(d[tail]):.3g} of its on-value {abs(on):.3g} A over the last "
                         f"{format_time(settled)} of the run (to {format_time(t[-1])}), not below {fraction:g}: "
                         "not released")
    a, b = d[:-1] - fraction, d[1:] - fraction
    k = np.flatnonzero((a > 0) & (b <= 0) & (t[1:] >= t_on))
    if k.size == 0:
        raise CheckError(f"{who}: never fell through {fraction:g} of its on-value {abs(on):.3g} A after "
                         f"{format_time(t_on)} (already below it then)")
    j = int(k[-1])
    tc = t[j] + a[j] / (a[j] - b[j]) * (t[j + 1] - t[j])
    return float(tc) - t_trip
