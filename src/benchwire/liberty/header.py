"""Read units, trip points, derate and operating conditions from a Liberty header."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..errors import BenchwireError
from ..fsutil import read_text
from ..measure import Thresholds

_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
         "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
         "ohm": 1.0, "kohm": 1e3, "mohm": 1e6}


class LibertyError(BenchwireError):
    """A Liberty file could not be read; the message names it."""


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float  # V
    process: float
    temperature: float  # degC
    tree_type: str


@dataclass(frozen=True)
class LibHeader:
    """Library-level conventions, values as written plus SI scale factors.

    Attributes
    ----------
    source : Path
        Liberty file the header was read from.
    time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit : str
        Unit strings as written (``"1ns"`` ...).
    capacitive_load_unit : tuple
        ``(1.0, "pf")``.
    thresholds : Thresholds
        Trip points and slew derate.
    operating_conditions : OperatingConditions
        The default operating conditions.
    voltage_map : tuple of (str, float)
        Supply names and voltages (V).
    nom_process, nom_temperature, nom_voltage : float
    default_max_transition : float
        In ``time_unit``.
    """

    source: Path
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: Thresholds
    operating_conditions: OperatingConditions
    voltage_map: tuple[tuple[str, float], ...]
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_max_transition: float
    delay_model: str

    @property
    def time_scale(self) -> float:
        """Seconds per Liberty time unit."""
        return unit_scale(self.time_unit)

    @property
    def cap_scale(self) -> float:
        """Farads per Liberty capacitance unit."""
        value, unit = self.capacitive_load_unit
        return value * _UNIT[unit.lower()]


def unit_scale(text: str) -> float:
    """SI scale of a Liberty unit string such as ``"1ns"`` or ``"1kohm"``."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text.strip('"'))
    if not m or m.group(2).lower() not in _UNIT:
        raise LibertyError(f"unknown Liberty unit {text!r}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def header_text(path: Path) -> str:
    """The library group of ``path`` up to its first cell, closed, as Liberty text."""
    text = read_text(path, "Liberty", LibertyError)
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: m.start()] if m else text.rstrip().rstrip("}")
    return head + "\n}\n"


def _str(v) -> str:
    return str(v).strip('"')


def read_header(path: Path) -> LibHeader:
    """Parse the header of a Liberty file with liberty-parser.

    Raises
    ------
    LibertyError
        Naming ``path`` when it cannot be parsed or lacks a needed attribute.
    """
    path = Path(path)
    try:
        lib = parse_liberty(header_text(path))
    except LibertyError:
        raise
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        raise LibertyError(f"{path}: malformed Liberty header: {exc}") from None

    def need(name):
        value = lib[name]
        if value is None:
            raise LibertyError(f"{path}: header lacks {name}")
        return value

    th = Thresholds(
        input_rise=float(need("input_threshold_pct_rise")) / 100,
        input_fall=float(need("input_threshold_pct_fall")) / 100,
        output_rise=float(need("output_threshold_pct_rise")) / 100,
        output_fall=float(need("output_threshold_pct_fall")) / 100,
        slew_lower_rise=float(need("slew_lower_threshold_pct_rise")) / 100,
        slew_upper_rise=float(need("slew_upper_threshold_pct_rise")) / 100,
        slew_lower_fall=float(need("slew_lower_threshold_pct_fall")) / 100,
        slew_upper_fall=float(need("slew_upper_threshold_pct_fall")) / 100,
        slew_derate=float(need("slew_derate_from_library")),
    )
    default_oc = _str(need("default_operating_conditions"))
    oc = None
    for g in lib.get_groups("operating_conditions"):
        if _str(g.args[0]) == default_oc:
            oc = OperatingConditions(
                name=default_oc,
                voltage=float(g["voltage"]),
                process=float(g["process"]),
                temperature=float(g["temperature"]),
                tree_type=_str(g["tree_type"]),
            )
    if oc is None:
        raise LibertyError(f"{path}: no operating_conditions group {default_oc!r}")
    vmap = tuple(
        (_str(a.value[0]), float(a.value[1])) for a in lib.attributes if a.name == "voltage_map"
    )
    cap = need("capacitive_load_unit")
    return LibHeader(
        source=path,
        time_unit=_str(need("time_unit")),
        voltage_unit=_str(need("voltage_unit")),
        current_unit=_str(need("current_unit")),
        leakage_power_unit=_str(need("leakage_power_unit")),
        pulling_resistance_unit=_str(need("pulling_resistance_unit")),
        capacitive_load_unit=(float(cap[0]), _str(cap[1])),
        thresholds=th,
        operating_conditions=oc,
        voltage_map=vmap,
        nom_process=float(need("nom_process")),
        nom_temperature=float(need("nom_temperature")),
        nom_voltage=float(need("nom_voltage")),
        default_max_transition=float(need("default_max_transition")),
        delay_model=_str(need("delay_model")),
    )
