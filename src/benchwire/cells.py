"""Typed cells, pins and timing arcs of benchwire's own cell set."""
from __future__ import annotations

import enum
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BenchwireError
from .logic import parse_function, sensitising, sensitising_states, unateness
from .measure import Edge


class Direction(enum.Enum):
    INPUT = "input"
    OUTPUT = "output"
    INOUT = "inout"


class PgType(enum.Enum):
    PRIMARY_POWER = "primary_power"
    PRIMARY_GROUND = "primary_ground"
    NWELL = "nwell"
    PWELL = "pwell"


class TimingSense(enum.Enum):
    POSITIVE_UNATE = "positive_unate"
    NEGATIVE_UNATE = "negative_unate"
    NON_UNATE = "non_unate"


class TimingType(enum.Enum):
    COMBINATIONAL = "combinational"
    THREE_STATE_ENABLE = "three_state_enable"
    THREE_STATE_DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Pin:
    """A signal pin; ``three_state`` is Liberty's condition (on the inputs) under which the output
    is high impedance."""

    name: str
    direction: Direction
    function: str | None = None
    three_state: str | None = None


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: PgType
    voltage_name: str


@dataclass(frozen=True)
class Case:
    """One simulated situation of an arc: the input edge, the output edge it causes, and the
    levels of the other inputs (pin, 0/1) held meanwhile."""

    in_edge: Edge
    out_edge: Edge
    side_inputs: tuple[tuple[str, int], ...] = ()


@dataclass(frozen=True)
class Arc:
    """A timing arc (one Liberty ``timing`` group) from ``related_pin`` to ``pin``.

    Attributes
    ----------
    side_inputs : tuple
        The other inputs (pin, 0/1) of the arc's first side-input state.
    cases : tuple of Case
        Every simulated situation; empty for a unate combinational arc with one state, whose cases
        follow from ``timing_sense`` and ``side_inputs`` (:attr:`all_cases`). A table of an output
        edge keeps, at each knot, the worst (largest) value over the cases of that edge.
    group : str
        Tells apart the timing groups of one pin pair (``""`` when it has one):
        ``positive_unate``/``negative_unate`` for a non-unate input, the timing type for a
        three-state arc.
    when : str
        Liberty ``when`` condition of the group (its side-input state), ``""`` for none.
    """

    related_pin: str
    pin: str
    timing_sense: TimingSense
    timing_type: TimingType = TimingType.COMBINATIONAL
    side_inputs: tuple[tuple[str, int], ...] = ()
    cases: tuple[Case, ...] = ()
    group: str = ""
    when: str = ""

    @property
    def label(self) -> str:
        """``"A->Y"``, or ``"S->X positive_unate"`` for one of several groups of a pin pair."""
        return f"{self.related_pin}->{self.pin}" + (f" {self.group}" if self.group else "")

    @property
    def key(self) -> tuple[str, str, str]:
        """(related_pin, pin, group): unique within a cell."""
        return (self.related_pin, self.pin, self.group)

    @property
    def all_cases(self) -> tuple[Case, ...]:
        """Every simulated situation: :attr:`cases`, or both input edges of a unate arc in its state."""
        if self.cases:
            return self.cases
        sense = self.timing_sense
        if sense is TimingSense.NON_UNATE:
            raise ValueError(f"arc {self.label}: a non-unate arc needs its cases named")
        return tuple(Case(e, e if sense is TimingSense.POSITIVE_UNATE else e.opposite, self.side_inputs)
                     for e in (Edge.RISE, Edge.FALL))

    @property
    def is_three_state(self) -> bool:
        return self.timing_type is not TimingType.COMBINATIONAL

    @property
    def out_edges(self) -> tuple[Edge, ...]:
        """Output edges the arc has tables of (rise first)."""
        return tuple(e for e in (Edge.RISE, Edge.FALL) if any(c.out_edge is e for c in self.all_cases))


SKY130_PG_PINS = (
    PgPin("VGND", PgType.PRIMARY_GROUND, "VGND"),
    PgPin("VNB", PgType.PWELL, "VNB"),
    PgPin("VPB", PgType.NWELL, "VPB"),
    PgPin("VPWR", PgType.PRIMARY_POWER, "VPWR"),
)


@dataclass(frozen=True)
class Cell:
    """One of benchwire's own cells.

    Attributes
    ----------
    name : str
        Cell name, also the subcircuit and Magic cell name.
    pins : tuple of Pin
        Signal pins.
    arcs : tuple of Arc
        Timing arcs to characterise.
    pg_pins : tuple of PgPin
        Power and ground pins.
    """

    name: str
    pins: tuple[Pin, ...]
    arcs: tuple[Arc, ...]
    pg_pins: tuple[PgPin, ...] = SKY130_PG_PINS
    footprint: str = ""
    extra: dict = field(default_factory=dict, compare=False, hash=False)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"cell {self.name} has no pin {name}")

    @property
    def inputs(self) -> tuple[Pin, ...]:
        return tuple(p for p in self.pins if p.direction is Direction.INPUT)

    @property
    def outputs(self) -> tuple[Pin, ...]:
        return tuple(p for p in self.pins if p.direction is not Direction.INPUT)

    @property
    def is_inverter(self) -> bool:
        """One input, one output, and that arc inverting: a ring-oscillator stage."""
        return (len(self.inputs) == 1 and len(self.outputs) == 1 and len(self.arcs) == 1
                and self.arcs[0].timing_sense is TimingSense.NEGATIVE_UNATE)

    def folder(self, root: Path, kit: str = "sky130A") -> Path:
        """``cells/<kit>/<name>/`` in the checkout ``root``."""
        return Path(root) / "cells" / kit / self.name

    def netlist(self, root: Path, kind: str = "rc", kit: str = "sky130A") -> Path:
        """Path of a netlist beside the layout.

        ``kind`` is ``"rc"`` (extracted with parasitics), ``"plain"`` (devices
        only) or ``"sch"`` (schematic, for LVS).
        """
        suffix = {"rc": ".rc.spice", "plain": ".spice", "sch": ".sch.spice"}[kind]
        return self.folder(root, kit) / f"{self.name}{suffix}"


def combinational_cell(name: str, inputs: tuple[str, ...], output: str, function: str,
                       footprint: str = "") -> Cell:
    """A single-output combinational cell whose arcs follow from ``function``.

    Each input gets one arc to ``output``: its timing sense is derived from the
    function (over every value of the other inputs) and its side inputs are the
    non-controlling values that make the output follow it.

    Raises
    ------
    BenchwireError
        If the function names a pin the cell does not have, or ignores an input
        (OpenSTA crashes on a ``function`` naming an unknown pin).
    """
    known = set(inputs)
    unknown = parse_function(function).variables() - known
    if unknown:
        raise BenchwireError(f"cell {name}: function {function!r} names unknown pin(s) {', '.join(sorted(unknown))}")
    arcs: list[Arc] = []
    for pin in inputs:
        sense = TimingSense(unateness(function, pin, inputs))
        states = sensitising_states(function, pin, inputs)
        if sense is not TimingSense.NON_UNATE:
            # one timing group; its tables keep the worst over every state that sensitises it
            cases = tuple(Case(e, e if sense is TimingSense.POSITIVE_UNATE else e.opposite, side)
                          for e in (Edge.RISE, Edge.FALL) for side, _ in states)
            arcs.append(Arc(pin, output, sense, TimingType.COMBINATIONAL, sensitising(function, pin, inputs),
                            cases if len(states) > 1 else ()))
            continue
        # a non-unate input: one timing group per sense, each from its own states, named by `when`
        for group in (TimingSense.POSITIVE_UNATE, TimingSense.NEGATIVE_UNATE):
            mine = [side for side, s in states if s == group.value]
            cases = tuple(Case(e, e if group is TimingSense.POSITIVE_UNATE else e.opposite, side)
                          for e in (Edge.RISE, Edge.FALL) for side in mine)
            when = " | ".join(when_of(side) for side in mine)
            arcs.append(Arc(pin, output, group, TimingType.COMBINATIONAL, mine[0], cases, group.value, when))
    pins = tuple(Pin(p, Direction.INPUT) for p in inputs) + (Pin(output, Direction.OUTPUT, function),)
    return Cell(name=name, pins=pins, arcs=tuple(arcs), footprint=footprint)


def when_of(side: tuple[tuple[str, int], ...]) -> str:
    """Liberty ``when`` string of a side-input state: ``((A0, 0), (A1, 1))`` -> ``"!A0&A1"``."""
    return "&".join(("" if lvl else "!") + p for p, lvl in side)


def tristate_buffer_cell(name: str, data: str, enable_b: str, output: str, footprint: str = "") -> Cell:
    """A non-inverting buffer ``output = data`` that is high impedance while ``enable_b`` is 1.

    Arcs: ``data -> output`` combinational positive_unate with ``enable_b = 0``;
    ``enable_b -> output`` ``three_state_enable`` (``enable_b`` falls; ``cell_rise`` is Z -> 1 with
    ``data = 1``, ``cell_fall`` Z -> 0 with ``data = 0``) and ``three_state_disable`` (``enable_b``
    rises; ``cell_rise`` 0 -> Z with ``data = 0``, ``cell_fall`` 1 -> Z with ``data = 1``).
    """
    enable = Arc(enable_b, output, TimingSense.NEGATIVE_UNATE, TimingType.THREE_STATE_ENABLE, ((data, 1),),
                 (Case(Edge.FALL, Edge.RISE, ((data, 1),)), Case(Edge.FALL, Edge.FALL, ((data, 0),))),
                 TimingType.THREE_STATE_ENABLE.value)
    disable = Arc(enable_b, output, TimingSense.POSITIVE_UNATE, TimingType.THREE_STATE_DISABLE, ((data, 0),),
                  (Case(Edge.RISE, Edge.RISE, ((data, 0),)), Case(Edge.RISE, Edge.FALL, ((data, 1),))),
                  TimingType.THREE_STATE_DISABLE.value)
    arcs = (Arc(data, output, TimingSense.POSITIVE_UNATE, TimingType.COMBINATIONAL, ((enable_b, 0),)), enable, disable)
    pins = (Pin(data, Direction.INPUT), Pin(enable_b, Direction.INPUT),
            Pin(output, Direction.OUTPUT, data, enable_b))
    return Cell(name=name, pins=pins, arcs=arcs, footprint=footprint)


BW_INV_1 = combinational_cell("bw_inv_1", ("A",), "Y", "(!A)", "bw_inv")
BW_INV_2 = combinational_cell("bw_inv_2", ("A",), "Y", "(!A)", "bw_inv")
BW_INV_4 = combinational_cell("bw_inv_4", ("A",), "Y", "(!A)", "bw_inv")
BW_NAND2_1 = combinational_cell("bw_nand2_1", ("A", "B"), "Y", "!(A&B)", "bw_nand2")
BW_NOR2_1 = combinational_cell("bw_nor2_1", ("A", "B"), "Y", "!(A|B)", "bw_nor2")
BW_BUF_1 = combinational_cell("bw_buf_1", ("A",), "X", "A", "bw_buf")
BW_MUX2_1 = combinational_cell("bw_mux2_1", ("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)", "bw_mux2")
BW_EBUFN_1 = tristate_buffer_cell("bw_ebufn_1", "A", "TE_B", "Z", "bw_ebufn")

#: Every cell benchwire knows, by name, in library order.
CELLS: dict[str, Cell] = {c.name: c for c in (BW_INV_1, BW_INV_2, BW_INV_4, BW_NAND2_1, BW_NOR2_1, BW_BUF_1,
                                              BW_MUX2_1, BW_EBUFN_1)}


def get_cell(name: str) -> Cell:
    """The cell called ``name``; an unknown name is a BenchwireError listing the known ones."""
    try:
        return CELLS[name]
    except KeyError:
        raise BenchwireError(f"unknown cell {name!r}; known: {', '.join(CELLS)}") from None
