"""Write benchwire's Liberty: kit-matched header, NLDM tables, full pin conventions.

Values are SI inside; this writer converts to the header's time and
capacitance units.
"""
from __future__ import annotations

from pathlib import Path
from typing import TYPE_CHECKING

import numpy as np

from ..cells import Direction
from ..characterize.result import TABLE_NAMES, CellResult
from ..fsutil import write_atomic
from .header import LibHeader
from .merge import LibraryParts

if TYPE_CHECKING:
    from ..run import Stamp


def _q(s: str) -> str:
    return f'"{s}"'


def _num(x: float) -> str:
    return f"{float(x):.7g}"


def _row(values) -> str:
    return ", ".join(_num(v) for v in values)


def template_name(index_1, index_2=None) -> str:
    """Name of the delay template for a table of this size (``index_2`` None: over the input
    transition alone)."""
    if index_2 is None:
        return f"bw_tr_{len(index_1)}"
    return f"bw_del_{len(index_1)}x{len(index_2)}"


def _axes(a, h: LibHeader) -> tuple[np.ndarray, np.ndarray | None]:
    """An arc's axes in the header's units; the second None for a table over the transition alone."""
    i1 = a.tables["index_1"] / h.time_scale
    return i1, (a.tables["index_2"] / h.cap_scale if "index_2" in a.tables else None)


def _templates(cells: list[CellResult], h: LibHeader) -> dict[str, tuple[np.ndarray, np.ndarray | None]]:
    out = {}
    for c in cells:
        for a in c.arcs:
            i1, i2 = _axes(a, h)
            out.setdefault(template_name(i1, i2), (i1, i2))
    return out


def disable_note(cells: list[CellResult]) -> list[str]:
    """The header's statement of the three-state disable criterion, when a cell has a disable arc."""
    from ..characterize.tasks import DISABLE_FRACTION
    if not any(a.arc.timing_type.value == "three_state_disable" for c in cells for a in c.arcs):
        return []
    return [" * three_state_disable: the output is held at the rail opposite its driven level by an ideal source;",
            " * cell_rise (0->Z) and cell_fall (1->Z) run from the enable pin's input trip point to the current",
            " * through that source, in the direction the cell drove it, falling for the last time to",
            f" * {DISABLE_FRACTION:g} of its value before the edge (the driver's on-current): a table over the input",
            " * transition alone, since the held output takes no load. rise_transition and fall_transition",
            " * of three_state_disable are not a voltage transition (the held output does not move): the time",
            " * the drive current takes on its last fall from the upper to the lower slew trip point of its",
            " * on-value, over slew_derate_from_library: how fast the cell lets go of the output."]


def _cell_note(c: CellResult) -> str | None:
    p = c.provenance
    if "run_commit" not in p:
        return None
    return (f" * {c.cell.name} characterised by the run at commit {p['run_commit']}, {p['run_date']}; "
            f"kit {p['run_kit']}, model files sha256 {p['run_model_digest'][:16]}; {p['run_ngspice']}"
            + (f"; netlist sha256 {p['netlist_sha256'][:16]}" if "netlist_sha256" in p else "") + ".")


def sdf_cond(when: str) -> str:
    """SDF condition of a Liberty ``when`` (``"!A0&A1"`` -> ``"A0 == 1'b0 && A1 == 1'b1"``)."""
    terms = []
    for t in when.split("&"):
        t = t.strip()
        terms.append(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1")
    return " && ".join(terms)


def cell_order(cells: list[CellResult], kept: LibraryParts | None, order: tuple[str, ...] = ()) -> list[str]:
    """Names of the library's cells: the new ones and those kept, in ``order``, then any other."""
    names = [c.cell.name for c in cells] + [n for n in (kept.cells if kept else {}) if n not in
                                            {c.cell.name for c in cells}]
    return [n for n in order if n in names] + [n for n in names if n not in order]


def format_header(lib_name: str, h: LibHeader, provenance: dict[str, str], cells: list[CellResult],
                  stamp: Stamp | None = None, kept: LibraryParts | None = None,
                  order: tuple[str, ...] = ()) -> list[str]:
    th = h.thresholds
    oc = h.operating_conditions
    L = ["/*"]
    L.append(f" * {lib_name}: benchwire's own cells, characterised with {provenance.get('simulator', 'ngspice')}.")
    L.append(f" * Models: {provenance.get('models', '?')}, corner {provenance.get('corner', '?')}.")
    L.append(f" * Netlists: {provenance.get('netlists', '?')}.")
    L.append(f" * Header conventions read from {h.source.name}.")
    new = {c.cell.name: c for c in cells}
    for name in cell_order(cells, kept, order):
        note = _cell_note(new[name]) if name in new else (kept.notes.get(name) if kept else None)
        if note:
            L.append(note)
    L += disable_note(cells)
    if stamp is not None:
        L.append(f" * Written by the run at {stamp.line()}.")
    L.append(" */")
    L.append(f"library ({lib_name}) {{")
    L += [
        '  technology ("cmos");',
        f"  delay_model : {h.delay_model};",
        '  bus_naming_style : "%s[%d]";',
        f"  time_unit : {_q(h.time_unit)};",
        f"  voltage_unit : {_q(h.voltage_unit)};",
        f"  current_unit : {_q(h.current_unit)};",
        f"  leakage_power_unit : {_q(h.leakage_power_unit)};",
        f"  pulling_resistance_unit : {_q(h.pulling_resistance_unit)};",
        f"  capacitive_load_unit ({_num(h.capacitive_load_unit[0])}, {h.capacitive_load_unit[1]});",
        f"  input_threshold_pct_rise : {_num(th.input_rise * 100)};",
        f"  input_threshold_pct_fall : {_num(th.input_fall * 100)};",
        f"  output_threshold_pct_rise : {_num(th.output_rise * 100)};",
        f"  output_threshold_pct_fall : {_num(th.output_fall * 100)};",
        f"  slew_lower_threshold_pct_rise : {_num(th.slew_lower_rise * 100)};",
        f"  slew_upper_threshold_pct_rise : {_num(th.slew_upper_rise * 100)};",
        f"  slew_lower_threshold_pct_fall : {_num(th.slew_lower_fall * 100)};",
        f"  slew_upper_threshold_pct_fall : {_num(th.slew_upper_fall * 100)};",
        f"  slew_derate_from_library : {_num(th.slew_derate)};",
        f"  nom_process : {_num(h.nom_process)};",
        f"  nom_temperature : {_num(h.nom_temperature)};",
        f"  nom_voltage : {_num(h.nom_voltage)};",
        f"  default_max_transition : {_num(h.default_max_transition)};",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_operating_conditions : {oc.name};",
        f"  operating_conditions ({oc.name}) {{",
        f"    process : {_num(oc.process)};",
        f"    voltage : {_num(oc.voltage)};",
        f"    temperature : {_num(oc.temperature)};",
        f"    tree_type : {oc.tree_type};",
        "  }",
    ]
    for name, volts in h.voltage_map:
        L.append(f"  voltage_map ({name}, {_num(volts)});")
    templates = _templates(cells, h)
    for name, (i1, i2) in templates.items():
        if i2 is None:
            L += [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;",
                  f"    index_1 ({_q(_row(i1))});", "  }"]
            continue
        L += [
            f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_q(_row(i1))});",
            f"    index_2 ({_q(_row(i2))});",
            "  }",
        ]
    # a kept template only while a kept cell's table still names it (a re-characterised grid drops the old one)
    for name, text in (kept.templates.items() if kept else ()):
        if name not in templates and any(f"({name})" in cell for cell in kept.cells.values()):
            L.append(text)
    return L


def format_cell(c: CellResult, h: LibHeader) -> list[str]:
    cell = c.cell
    power = next(p.name for p in cell.pg_pins if p.pg_type.value == "primary_power")
    ground = next(p.name for p in cell.pg_pins if p.pg_type.value == "primary_ground")
    nwell = next((p.name for p in cell.pg_pins if p.pg_type.value == "nwell"), None)
    pwell = next((p.name for p in cell.pg_pins if p.pg_type.value == "pwell"), None)
    L = [f"  cell ({cell.name}) {{", f"    area : {_num(c.area)};"]
    if cell.footprint:
        L.append(f"    cell_footprint : {_q(cell.footprint)};")
    for pg in cell.pg_pins:
        L.append(f"    pg_pin ({pg.name}) {{")
        L.append(f"      pg_type : {pg.pg_type.value};")
        L.append(f"      voltage_name : {pg.voltage_name};")
        if pg.pg_type.value == "primary_power" and nwell:
            L.append(f"      related_bias_pin : {nwell};")
        if pg.pg_type.value == "primary_ground" and pwell:
            L.append(f"      related_bias_pin : {pwell};")
        if pg.pg_type.value in ("nwell", "pwell"):
            L.append("      physical_connection : device_layer;")
        L.append("    }")
    max_tr = max(float(a.tables["index_1"][-1]) for a in c.arcs) / h.time_scale
    max_cap = max(float(a.tables["index_2"][-1]) for a in c.arcs if "index_2" in a.tables) / h.cap_scale
    for pin in cell.pins:
        L.append(f"    pin ({pin.name}) {{")
        L.append(f"      direction : {pin.direction.value};")
        L.append(f"      related_power_pin : {power};")
        L.append(f"      related_ground_pin : {ground};")
        if pin.direction is Direction.INPUT:
            caps = c.pin_caps[pin.name]
            L.append(f"      capacitance : {_num(caps['capacitance'] / h.cap_scale)};")
            L.append(f"      rise_capacitance : {_num(caps['rise_capacitance'] / h.cap_scale)};")
            L.append(f"      fall_capacitance : {_num(caps['fall_capacitance'] / h.cap_scale)};")
            L.append(f"      max_transition : {_num(max_tr)};")
        else:
            if pin.function:
                L.append(f"      function : {_q(pin.function)};")
            if pin.three_state:
                L.append(f"      three_state : {_q(pin.three_state)};")
            L.append(f"      max_capacitance : {_num(max_cap)};")
            L.append(f"      max_transition : {_num(max_tr)};")
            for a in c.arcs:
                if a.arc.pin != pin.name:
                    continue
                i1, i2 = _axes(a, h)
                tname = template_name(i1, i2)
                L.append("      timing () {")
                L.append(f"        related_pin : {_q(a.arc.related_pin)};")
                L.append(f"        timing_sense : {a.arc.timing_sense.value};")
                L.append(f"        timing_type : {a.arc.timing_type.value};")
                if a.arc.when:
                    L.append(f"        when : {_q(a.arc.when)};")
                    L.append(f"        sdf_cond : {_q(sdf_cond(a.arc.when))};")
                for table in TABLE_NAMES:
                    if table not in a.tables:
                        continue
                    vals = a.tables[table] / h.time_scale
                    L.append(f"        {table} ({tname}) {{")
                    L.append(f"          index_1 ({_q(_row(i1))});")
                    if i2 is None:
                        L.append(f"          values ({_q(_row(vals))});")
                    else:
                        L.append(f"          index_2 ({_q(_row(i2))});")
                        rows = [f'"{_row(r)}"' for r in vals]
                        L.append("          values (" + ", \\\n            ".join(rows) + ");")
                    L.append("        }")
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def format_liberty(lib_name: str, h: LibHeader, cells: list[CellResult], provenance: dict[str, str],
                   stamp: Stamp | None = None, kept: LibraryParts | None = None,
                   order: tuple[str, ...] = ()) -> str:
    """The complete Liberty text; ``stamp`` states the run that wrote it.

    ``kept`` holds the groups of the library as it was: its cells not among ``cells`` are
    written back unchanged (a ``--cell`` run updates its cells and keeps the others), with
    their templates and provenance notes. Cells follow ``order`` (library order), then any other.
    """
    L = format_header(lib_name, h, provenance, cells, stamp, kept, order)
    new = {c.cell.name: c for c in cells}
    for name in cell_order(cells, kept, order):
        L += format_cell(new[name], h) if name in new else [kept.cells[name]]
    L.append("}")
    return "\n".join(L) + "\n"


def write_liberty(path: Path, lib_name: str, h: LibHeader, cells: list[CellResult],
                  provenance: dict[str, str], stamp: Stamp | None = None) -> Path:
    """Write the library atomically."""
    return write_atomic(path, format_liberty(lib_name, h, cells, provenance, stamp))
