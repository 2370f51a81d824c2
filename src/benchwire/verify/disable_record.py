"""The disable-criterion study's record: what the runs measured, kept for the report (SI, JSON-serialisable).

Filled by :func:`benchwire.verify.disable_report.run_disable_study`; read by its formatting functions and
stored by the verify stage (``reports/verify_<cell>.json``, key ``disable_study``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields, is_dataclass

from ..measure import Edge
from .disable_study import ImpliedRow

#: Output edges of the disable arc in report order, and their names (0->Z is cell_rise, 1->Z cell_fall).
EDGES = (Edge.RISE, Edge.FALL)
EDGE_NAME = {Edge.RISE: "0->Z", Edge.FALL: "1->Z"}
#: The adopted current (the one the criterion follows) and the rejected alternative, run beside it.
ADOPTED, REJECTED = "drive", "magnitude"
#: The kit's disable tables other than the delays: read and reported as they are.
KIT_TRANSITIONS = ("rise_transition", "fall_transition")


def index_of(values, x: float) -> int:
    """Position of ``x`` in ``values`` (to 1e-9 relative); KeyError naming both when absent."""
    for k, v in enumerate(values):
        if math.isclose(v, x, rel_tol=1e-9):
            return k
    raise KeyError(f"{x:.6g} is not one of {', '.join(f'{v:.4g}' for v in values)}")


@dataclass(frozen=True)
class Curve:
    """Delays (s) of one netlist (``who``: ``"ours"`` or ``"kit"``), current, edge and transition (s) at
    each of :attr:`DisableStudy.fractions`."""

    who: str
    current: str
    edge: Edge
    transition: float
    delays: tuple[float, ...]


@dataclass(frozen=True)
class Step:
    """A jump of our cell's delay (s) between neighbouring dense fractions ``hi`` > ``lo``."""

    current: str
    edge: Edge
    transition: float
    hi: float
    lo: float
    step: float


@dataclass(frozen=True)
class DisableStudy:
    """What the disable-criterion study measured (SI), JSON-serialisable by :meth:`to_dict`.

    Attributes
    ----------
    cell, netlist, kit_cell, liberty : str
        Our cell and its netlist's file name; the kit's cell (its own netlist run) and Liberty file name.
    fraction : float
        ``f`` of the stated criterion.
    fractions, dense : tuple of float
        Fractions each study deck measured (decreasing), and the dense grid among them the steps are on.
    transitions, grid : tuple of float
        The three study transitions (s), and every table transition our cell ran at for the steps (s).
    curves : tuple of Curve
        Ours (both currents) and the kit's (adopted current) at each study transition and edge.
    steps : tuple of Step
        Every jump of our cell's delay on the dense grid, both currents, every ``grid`` transition.
    table : tuple of tuple of float
        Our disable table at ``fraction``, adopted current: per edge of :data:`EDGES`, the delay at each
        ``grid`` transition (s).
    kit_other : dict
        Each of :data:`KIT_TRANSITIONS` in the kit's disable arc -> its values (tuple of rows, s); absent if
        the kit has none.
    implied : tuple of ImpliedRow
        The ``f`` each kit value implies on the kit's netlist, with each found ``f`` run directly.
    runs : int
        ngspice decks run for the study.
    """

    cell: str
    netlist: str
    kit_cell: str
    liberty: str
    fraction: float
    fractions: tuple[float, ...]
    dense: tuple[float, ...]
    transitions: tuple[float, ...]
    grid: tuple[float, ...]
    curves: tuple[Curve, ...]
    steps: tuple[Step, ...]
    table: tuple[tuple[float, ...], ...]
    kit_other: dict
    implied: tuple[ImpliedRow, ...]
    runs: int

    def curve(self, who: str, current: str, edge: Edge, transition: float) -> Curve:
        """The curve of ``who``, ``current``, ``edge`` at ``transition`` (s, to 1e-9 relative)."""
        for c in self.curves:
            if (c.who, c.current, c.edge) == (who, current, edge) and math.isclose(c.transition, transition,
                                                                                   rel_tol=1e-9):
                return c
        raise KeyError(f"disable study: no {who} {current} {EDGE_NAME[edge]} curve at {transition:.4g} s")

    def delay(self, c: Curve, f: float) -> float:
        """Delay (s) of curve ``c`` at fraction ``f``, one of :attr:`fractions`."""
        return c.delays[index_of(self.fractions, f)]

    def to_dict(self) -> dict:
        """Plain JSON types: dicts, lists, numbers, strings (an edge by its value)."""
        return _plain(self)

    @classmethod
    def from_dict(cls, d: dict) -> "DisableStudy":
        """The inverse of :meth:`to_dict`.

        Raises
        ------
        ValueError
            Naming the keys missing or unknown (a record from another version).
        """
        names = {f.name for f in fields(cls)}
        if set(d) != names:
            raise ValueError(f"disable study record: missing {sorted(names - set(d))}, "
                             f"unknown {sorted(set(d) - names)}")
        parts = {"curves": Curve, "steps": Step, "implied": ImpliedRow}
        return cls(**{k: tuple(_build(parts[k], x) for x in v) if k in parts else
                      {n: as_tuples(x) for n, x in v.items()} if isinstance(v, dict) else as_tuples(v)
                      for k, v in d.items()})


def _plain(x):
    """``x`` in plain JSON types: a dataclass as a dict of its fields, a tuple as a list, an edge by its value."""
    if isinstance(x, Edge):
        return x.value
    if is_dataclass(x):
        return {f.name: _plain(getattr(x, f.name)) for f in fields(x)}
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    return [_plain(v) for v in x] if isinstance(x, (list, tuple)) else x


def as_tuples(x):
    """Nested lists as nested tuples (other values as they are)."""
    return tuple(as_tuples(v) for v in x) if isinstance(x, list) else x


def _build(cls, d: dict):
    """A record part (:class:`Curve`, :class:`Step`, ImpliedRow) from its :func:`_plain` form."""
    return cls(**{k: Edge(v) if k == "edge" else as_tuples(v) for k, v in d.items()})
