"""Characterisation results of a cell, with JSON round trip (SI units)."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import Arc, Cell, get_cell
from ..errors import BenchwireError
from ..fsutil import read_text, write_atomic

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcResult:
    """Tables of one arc: ``index_1`` (s), ``index_2`` (F) and :data:`TABLE_NAMES` (s).

    A disable arc has 1-D tables over ``index_1`` only (no ``index_2``); its transitions are the drive
    current's fall times (:class:`benchwire.characterize.tasks.ArcPoint`). ``worst_states``: table -> {side-input state -> knots where it is the worst},
    for arcs of several states; ``cases``: each state's own tables ("<edge> <state>" -> tables).
    """

    arc: Arc
    tables: dict[str, np.ndarray]
    worst_states: dict[str, dict[str, int]] = field(default_factory=dict)
    cases: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)


@dataclass
class CellResult:
    """Everything measured on one cell.

    Attributes
    ----------
    cell : Cell
    netlist : str
        Which netlist was simulated (path relative to the checkout).
    area : float
        Cell area (um^2, as Liberty writes it).
    pin_caps : dict
        pin -> {"capacitance", "rise_capacitance", "fall_capacitance"} (F).
    arcs : list of ArcResult
    provenance : dict
        Model set, ngspice version, corner.
    """

    cell: Cell
    netlist: str
    area: float
    pin_caps: dict[str, dict[str, float]]
    arcs: list[ArcResult]
    provenance: dict[str, str] = field(default_factory=dict)

    def arc(self, related_pin: str, pin: str, group: str = "") -> ArcResult:
        for a in self.arcs:
            if a.arc.key == (related_pin, pin, group):
                return a
        raise KeyError(f"{self.cell.name}: no arc {related_pin}->{pin}" + (f" {group}" if group else ""))

    def to_json(self) -> str:
        return json.dumps(
            {
                "cell": self.cell.name,
                "netlist": self.netlist,
                "area": self.area,
                "pin_caps": self.pin_caps,
                "provenance": self.provenance,
                "arcs": [
                    {
                        "related_pin": a.arc.related_pin,
                        "pin": a.arc.pin,
                        **({"group": a.arc.group} if a.arc.group else {}),
                        "tables": {k: np.asarray(v).tolist() for k, v in a.tables.items()},
                        **({"worst_states": a.worst_states} if a.worst_states else {}),
                        **({"cases": {c: {k: np.asarray(v).tolist() for k, v in t.items()}
                                      for c, t in a.cases.items()}} if a.cases else {}),
                    }
                    for a in self.arcs
                ],
            },
            indent=1,
        )

    def save(self, path: Path) -> Path:
        return write_atomic(path, self.to_json())

    @classmethod
    def load(cls, path: Path) -> "CellResult":
        """Read a saved result; any unreadable or inconsistent content is an error naming ``path``."""
        try:
            d = json.loads(read_text(path, "characterisation result"))
            cell = get_cell(d["cell"])
            arcs = []
            for a in d["arcs"]:
                key = (a["related_pin"], a["pin"], a.get("group", ""))
                arc = next((x for x in cell.arcs if x.key == key), None)
                if arc is None:
                    raise BenchwireError(f"cell {cell.name} has no arc {key[0]}->{key[1]} {key[2]}".rstrip())
                arcs.append(ArcResult(arc, {k: np.asarray(v, float) for k, v in a["tables"].items()},
                                      a.get("worst_states", {}),
                                      {c: {k: np.asarray(v, float) for k, v in t.items()}
                                       for c, t in a.get("cases", {}).items()}))
            return cls(cell, d["netlist"], d["area"], d["pin_caps"], arcs, d.get("provenance", {}))
        except BenchwireError as exc:
            if str(exc).startswith(str(path)):
                raise
            raise BenchwireError(f"{path}: {exc}") from None
        except (ValueError, KeyError, TypeError) as exc:
            raise BenchwireError(f"{path}: cannot read characterisation result: "
                                 f"{type(exc).__name__} {exc}") from None
