"""The disable-criterion study: delay against the criterion's fraction ``f``, its conditioning, and the
``f`` the kit's own three_state_disable tables imply on the kit's own netlist.

Pure functions on measured arrays (:func:`conditioning`, :func:`jumps`, :func:`implied_fraction`), a
careful reader of the kit's disable tables (:func:`kit_disable_tables`), thin runners over
:mod:`benchwire.verify.disable` (every delay an ngspice ``meas``).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterize.nldm import DEFAULT_TRANSITIONS
from ..errors import CheckError
from ..fsutil import read_text
from ..liberty.header import LibertyError, read_header
from ..liberty.reader import children, complex_attr, find_cell, line_of, timing_key, tokens
from ..measure import Edge
from ..pool import run_pool
from .disable import DisableSweep, DisableTask, run_disable_sweep

#: The fractions the study reports.
STUDY_FRACTIONS = (0.5, 0.3, 0.2, 0.1, 0.05, 0.02, 0.01)
#: A dense grid of fractions (four per octave, 0.8 down to 1/1024 of it) for steps and for inversion.
DENSE_FRACTIONS = tuple(float(0.8 * 2.0 ** (-k / 4)) for k in range(41))
#: The fraction of the stated criterion unless the study shows a better one.
DEFAULT_FRACTION = 0.1
#: The factor on ``f`` whose effect on the delay is the conditioning figure, and the one for the slope.
COND_RATIO, SLOPE_RATIO = 2.0, 1.1
#: A step of the delay between neighbouring fractions of a dense grid counts as a jump when larger than
#: this many times both neighbouring steps and than :data:`JUMP_FLOOR` (s).
JUMP_FACTOR, JUMP_FLOOR = 2.5, 3e-12


def study_transitions(grid=DEFAULT_TRANSITIONS) -> tuple[float, float, float]:
    """(fastest, the knot nearest 100 ps, slowest) input transitions of ``grid`` (s)."""
    g = sorted(float(x) for x in grid)
    return g[0], min(g, key=lambda x: abs(math.log(x / 100e-12))), g[-1]


def conditioning_fractions(f0: float) -> tuple[float, ...]:
    """Fractions a conditioning figure at ``f0`` needs, largest first."""
    return tuple(sorted({f0 * COND_RATIO, f0 * SLOPE_RATIO, f0, f0 / SLOPE_RATIO, f0 / COND_RATIO}, reverse=True))


def _at(fractions, delays, f: float) -> float:
    for x, d in zip(fractions, delays):
        if math.isclose(x, f, rel_tol=1e-9):
            return float(d)
    raise ValueError(f"fraction {f:.6g} was not measured (have {', '.join(f'{x:.4g}' for x in fractions)})")


@dataclass(frozen=True)
class Conditioning:
    """How the delay moves with the criterion's fraction around ``fraction`` (SI).

    Attributes
    ----------
    fraction, delay : float
        ``f`` and the delay there (s).
    slope : float
        d(delay)/d(ln f) (s), by the central difference over ``f`` times and over :data:`SLOPE_RATIO`.
    up, down : float
        Delay at ``f`` times and over :data:`COND_RATIO`, less the delay at ``f`` (s).
    """

    fraction: float
    delay: float
    slope: float
    up: float
    down: float

    @property
    def up_pct(self) -> float:
        """:attr:`up` in % of the magnitude of the delay."""
        return 100.0 * self.up / abs(self.delay)

    @property
    def down_pct(self) -> float:
        """:attr:`down` in % of the magnitude of the delay."""
        return 100.0 * self.down / abs(self.delay)

    @property
    def worst(self) -> float:
        """The larger delay change of the two (s, magnitude)."""
        return max(abs(self.up), abs(self.down))


def conditioning(fractions, delays, f0: float) -> Conditioning:
    """Conditioning of the delay at ``f0`` from delays measured at :func:`conditioning_fractions` (pure).

    Raises
    ------
    ValueError
        When one of the fractions needed was not measured.
    """
    d0 = _at(fractions, delays, f0)
    hi, lo = _at(fractions, delays, f0 * SLOPE_RATIO), _at(fractions, delays, f0 / SLOPE_RATIO)
    return Conditioning(fraction=f0, delay=d0, slope=(hi - lo) / (2.0 * math.log(SLOPE_RATIO)),
                        up=_at(fractions, delays, f0 * COND_RATIO) - d0,
                        down=_at(fractions, delays, f0 / COND_RATIO) - d0)


def jumps(fractions, delays, factor: float = JUMP_FACTOR,
          floor: float = JUMP_FLOOR) -> list[tuple[float, float, float]]:
    """Steps of the delay between neighbouring fractions that stand out from both neighbouring steps (pure).

    Parameters
    ----------
    fractions, delays : array_like
        A grid of fractions in decreasing order and the delays there (s).
    factor, floor : float
        A step counts when larger than ``factor`` times each neighbouring step and than ``floor`` (s).

    Returns
    -------
    list of (float, float, float)
        (larger fraction, smaller fraction, step in s) of each jump.
    """
    f, d = np.asarray(fractions, float), np.asarray(delays, float)
    if f.shape != d.shape or f.ndim != 1 or np.any(np.diff(f) >= 0):
        raise ValueError("fractions must be 1-D, decreasing, and as many as the delays")
    st = np.diff(d)
    out = []
    for k, s in enumerate(st):
        nb = max(abs(st[k - 1]) if k > 0 else 0.0, abs(st[k + 1]) if k + 1 < st.size else 0.0)
        if abs(s) > floor and abs(s) > factor * nb:
            out.append((float(f[k]), float(f[k + 1]), float(s)))
    return out


class OutOfRange(CheckError):
    """A target delay outside what the criterion gives over the measured fractions.

    Attributes
    ----------
    side : str
        ``"later"`` (than the delay at the smallest fraction) or ``"earlier"`` (than at the largest).
    fraction, delay : float
        That end of the measured range: its fraction and delay (s).
    """

    def __init__(self, target: float, side: str, fraction: float, delay: float):
        self.side, self.fraction, self.delay = side, fraction, delay
        super().__init__(f"{target:.4g} s is {side} than the delay at f = {fraction:.4g} ({delay:.4g} s)")


def implied_fraction(fractions, delays, target: float) -> float:
    """The fraction at which the delay equals ``target``, linear in ln f between measured points (pure).

    The delay to the last crossing never decreases as ``f`` decreases (after the last crossing of a
    smaller threshold, the current stays below every larger one), so the answer is unique up to a
    flat stretch, where the largest such fraction is returned.

    Raises
    ------
    OutOfRange
        When ``target`` lies outside the delays measured (the message says on which side).
    ValueError
        When the fractions do not decrease or the delays decrease with them.
    """
    f, d = np.asarray(fractions, float), np.asarray(delays, float)
    if f.ndim != 1 or f.shape != d.shape or f.size < 2 or np.any(np.diff(f) >= 0):
        raise ValueError("fractions must be 1-D, decreasing, at least two, and as many as the delays")
    if np.any(np.diff(d) < 0):
        raise ValueError("delays must not decrease as the fraction decreases")
    if target < d[0]:
        raise OutOfRange(target, "earlier", float(f[0]), float(d[0]))
    if target > d[-1]:
        raise OutOfRange(target, "later", float(f[-1]), float(d[-1]))
    k = int(np.searchsorted(d, target, side="left"))
    if d[k] == target:
        return float(f[k])
    w = (target - d[k - 1]) / (d[k] - d[k - 1])
    return float(math.exp(math.log(f[k - 1]) + w * (math.log(f[k]) - math.log(f[k - 1]))))


def kit_disable_tables(path: Path, cell: str, related_pin: str = "TE_B", pin: str = "Z") -> dict:
    """The ``three_state_disable`` tables of ``related_pin -> pin`` in a Liberty file (SI).

    Returns
    -------
    dict
        ``index_1`` (s) and ``index_2`` (F) of ``cell_rise``; each of ``cell_rise``, ``cell_fall``,
        ``rise_transition``, ``fall_transition`` present, as an array (s) of shape
        ``(len(index_1), len(index_2))``, or ``(1, 1)`` for a ``scalar`` table.

    Raises
    ------
    LibertyError
        One line naming ``path`` (and the line): no such cell, arc or group; a value or index that is
        not a number; a value count unlike its indices; delay tables with different indices.
    """
    h = read_header(path)
    text = read_text(path, "Liberty", LibertyError)
    span = find_cell(text, path, cell)
    pins = [p for p in children(text, span) if p.kind == "pin" and p.name == pin]
    groups = [t for p in pins for t in children(text, p)
              if t.kind == "timing" and timing_key(text, t)[:2] == (related_pin, "three_state_disable")]
    if len(groups) != 1:
        raise LibertyError(f"{path}: cell {cell} has {len(groups)} three_state_disable groups {related_pin}->{pin}, "
                           f"not one")
    out: dict = {}

    def numbers(tab, name):
        got = complex_attr(text, tab, name)
        if got is None:
            return None
        vals = []
        for tok, at in tokens(*got):
            try:
                vals.append(float(tok))
            except ValueError:
                raise LibertyError(f"{path}:{line_of(text, at)}: cell {cell} {tab.kind} {name}: {tok!r} is "
                                   f"not a number") from None
        return np.array(vals)

    for tab in children(text, groups[0]):
        if tab.kind not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            continue
        vals = numbers(tab, "values")
        where = f"{path}:{line_of(text, tab.start)}: cell {cell} {tab.kind}"
        if vals is None:
            raise LibertyError(f"{where}: no values")
        if tab.name == "scalar":
            if vals.size != 1:
                raise LibertyError(f"{where}: scalar table with {vals.size} values")
            out[tab.kind] = vals.reshape(1, 1) * h.time_scale
            continue
        i1, i2 = numbers(tab, "index_1"), numbers(tab, "index_2")
        if i1 is None or i2 is None:
            raise LibertyError(f"{where}: no index_1/index_2 of its own")
        if vals.size != i1.size * i2.size:
            raise LibertyError(f"{where}: {vals.size} values for a {i1.size} x {i2.size} table")
        _check_template(text, path, tab, where)
        axes = (i1 * h.time_scale, i2 * h.cap_scale)
        if "index_1" in out and not all(np.allclose(a, b, rtol=1e-6, atol=0) for a, b in
                                        zip(axes, (out["index_1"], out["index_2"]))):
            raise LibertyError(f"{where}: indices unlike the arc's other delay table")
        out["index_1"], out["index_2"] = axes
        out[tab.kind] = vals.reshape(i1.size, i2.size) * h.time_scale
    for need in ("cell_rise", "cell_fall"):
        if need not in out:
            raise LibertyError(f"{path}: cell {cell} three_state_disable {related_pin}->{pin} has no {need}")
    return out


def _check_template(text: str, path: Path, tab, where: str) -> None:
    """Refuse a table whose ``lu_table_template`` is missing or is not transition by load."""
    m = re.compile(r'^[ \t]*lu_table_template[ \t]*\([ \t]*"?' + re.escape(tab.name) + r'"?[ \t]*\)', re.M)
    hit = m.search(text, 0, tab.start)
    if hit is None:
        raise LibertyError(f"{where}: no lu_table_template {tab.name}")
    body = text[hit.end(): text.index("}", hit.end())]
    got = tuple(re.findall(r'variable_[12][ \t]*:[ \t]*"?(\w+)', body))
    if got != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{where}: template {tab.name} declares variables {got}, not transition by load")


# ---------------------------------------------------------------- runs (each delay an ngspice meas)


def _sweep(args: tuple[DisableTask, tuple[float, ...]]) -> DisableSweep:
    return run_disable_sweep(*args)


def run_sweeps(tasks: list[DisableTask], fractions, workers: int | None = None,
               label: str = "disable study") -> list[DisableSweep]:
    """One disable deck per task measuring every fraction of ``fractions``; results in task order."""
    fr = tuple(float(f) for f in fractions)
    return run_pool(_sweep, [(t, fr) for t in tasks], workers, label)


@dataclass(frozen=True)
class ImpliedRow:
    """The fractions the kit's tables imply at one kit transition and edge.

    Attributes
    ----------
    edge : Edge
        Output edge (RISE: 0->Z, ``cell_rise``; FALL: 1->Z, ``cell_fall``).
    transition : float
        Kit ``index_1`` knot (s).
    kit : tuple of float
        The kit's values along ``index_2`` (s).
    implied : tuple of str
        Per load: the implied ``f`` (``"0.034"``), or why none (``"none: later than f=0.00078"``).
    fractions : tuple of float
        The implied ``f`` that exist, as numbers.
    check : tuple of float
        Our delay at each of ``fractions`` run directly (s), against the kit value there.
    """

    edge: Edge
    transition: float
    kit: tuple[float, ...]
    implied: tuple[str, ...]
    fractions: tuple[float, ...]
    check: tuple[float, ...]


def implied_rows(kit_tables: dict, sweeps: dict[tuple[Edge, float], DisableSweep]) -> list[ImpliedRow]:
    """Implied fractions of every kit knot, from dense sweeps keyed by (edge, kit transition) (pure).

    ``check`` is left empty here; :func:`check_implied` runs the implied fractions directly.
    """
    rows = []
    for edge, table in ((Edge.RISE, "cell_rise"), (Edge.FALL, "cell_fall")):
        for i, tr in enumerate(kit_tables["index_1"]):
            sw = sweeps[(edge, float(tr))]
            order = np.argsort(sw.fractions)[::-1]
            f, d = np.asarray(sw.fractions)[order], np.asarray(sw.delays)[order]
            kit = tuple(float(v) for v in kit_tables[table][i])
            texts, found = [], []
            for v in kit:
                try:
                    x = implied_fraction(f, d, v)
                except OutOfRange as exc:
                    texts.append(f"none: {exc.side} than at f={exc.fraction:.2g}")
                    continue
                texts.append(f"{x:.2g}")
                found.append(x)
            rows.append(ImpliedRow(edge, float(tr), kit, tuple(texts), tuple(found), ()))
    return rows


def check_implied(rows: list[ImpliedRow], task_for, workers: int | None = None) -> list[ImpliedRow]:
    """``rows`` with :attr:`ImpliedRow.check` filled: one deck per row measuring its implied fractions.

    ``task_for(edge, transition)`` gives the disable task of the kit netlist at that point.
    """
    todo = [(task_for(r.edge, r.transition), tuple(sorted(set(r.fractions), reverse=True))) for r in rows]
    runs = [(t, fr) for t, fr in todo if fr]
    done = iter(run_pool(_sweep, runs, workers, "disable study: implied f"))
    out = []
    for r, (_, fr) in zip(rows, todo):
        sw = next(done) if fr else None
        out.append(ImpliedRow(r.edge, r.transition, r.kit, r.implied, r.fractions,
                              tuple(sw.at(x) for x in r.fractions) if sw else ()))
    return out

