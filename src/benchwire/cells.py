"""Typed cells, pins and timing arcs of benchwire's own cell set."""
from __future__ import annotations

import enum
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BenchwireError
from .logic import parse_function, sensitising, unateness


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
    name: str
    direction: Direction
    function: str | None = None


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: PgType
    voltage_name: str


@dataclass(frozen=True)
class Arc:
    """A timing arc from ``related_pin`` to ``pin``.

    ``side_inputs`` fixes the other inputs (pin -> logic level) that make the
    arc sensitised.
    """

    related_pin: str
    pin: str
    timing_sense: TimingSense
    timing_type: TimingType = TimingType.COMBINATIONAL
    side_inputs: tuple[tuple[str, int], ...] = ()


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
    arcs = tuple(
        Arc(pin, output, TimingSense(unateness(function, pin, inputs)), TimingType.COMBINATIONAL,
            sensitising(function, pin, inputs))
        for pin in inputs
    )
    pins = tuple(Pin(p, Direction.INPUT) for p in inputs) + (Pin(output, Direction.OUTPUT, function),)
    return Cell(name=name, pins=pins, arcs=arcs, footprint=footprint)


BW_INV_1 = combinational_cell("bw_inv_1", ("A",), "Y", "(!A)", "bw_inv")
BW_INV_2 = combinational_cell("bw_inv_2", ("A",), "Y", "(!A)", "bw_inv")
BW_INV_4 = combinational_cell("bw_inv_4", ("A",), "Y", "(!A)", "bw_inv")
BW_NAND2_1 = combinational_cell("bw_nand2_1", ("A", "B"), "Y", "!(A&B)", "bw_nand2")
BW_NOR2_1 = combinational_cell("bw_nor2_1", ("A", "B"), "Y", "!(A|B)", "bw_nor2")
BW_BUF_1 = combinational_cell("bw_buf_1", ("A",), "X", "A", "bw_buf")
BW_EBUFN_1 = Cell("bw_ebufn_1", (Pin("A", Direction.INPUT), Pin("TE_B", Direction.INPUT),
                  Pin("Z", Direction.OUTPUT, "A")), (), footprint="bw_ebufn")

#: Every cell benchwire knows, by name, in library order.
CELLS: dict[str, Cell] = {c.name: c for c in (BW_INV_1, BW_INV_2, BW_INV_4, BW_NAND2_1, BW_NOR2_1, BW_BUF_1,
                                                  BW_EBUFN_1)}


def get_cell(name: str) -> Cell:
    """The cell called ``name``; an unknown name is a BenchwireError listing the known ones."""
    try:
        return CELLS[name]
    except KeyError:
        raise BenchwireError(f"unknown cell {name!r}; known: {', '.join(CELLS)}") from None
