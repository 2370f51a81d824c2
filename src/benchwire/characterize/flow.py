"""Characterise cells of the checkout: conditions from the kit header, tables, pin caps, area."""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import Cell
from ..errors import BenchwireError, CheckError
from ..fsutil import read_text
from ..kit import Kit
from ..liberty.header import LibHeader, read_header
from ..lvs.rccheck import require_rc_matches
from ..measure import Edge
from ..pool import run_pool
from ..spice.models import model_set
from ..spice.runner import ngspice_version, snapshot_digest
from .nldm import (DEFAULT_LOADS, DEFAULT_TRANSITIONS, Conditions, arc_tasks, case_tables, is_one_d,
                   tables_from_points, worst_states)
from .pincap import PIN_CAP_LOAD, R_DRIVE, PinCapPoint, PinCapTask, run_pin_cap_task
from .result import ArcResult, CellResult
from .tasks import ArcPoint, ArcTask, Supply, run_task

#: Corner of the first library; its header is read from the kit's sky130_fd_sc_hd Liberty.
DEFAULT_CORNER = "tt_025C_1v80"
_FET_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff"}


def fet_corner(corner: str) -> str:
    """FET model corner of a Liberty corner name such as ``tt_025C_1v80``."""
    key = corner.split("_")[0]
    if key not in _FET_CORNER:
        raise BenchwireError(f"corner {corner!r}: unknown process corner {key!r}")
    return _FET_CORNER[key]


def conditions(kit: Kit, corner: str = DEFAULT_CORNER) -> tuple[LibHeader, Conditions]:
    """Kit header and the shared task conditions (supply, temperature, trip points, models)."""
    h = read_header(kit.hd_liberty(corner))
    oc = h.operating_conditions
    cond = Conditions(Supply(oc.voltage, oc.temperature), h.thresholds, model_set(kit, fet_corner(corner)))
    return h, cond


def mag_area(mag: Path) -> float:
    """Cell area (um^2) from the ``FIXED_BBOX`` of a Magic ``.mag`` drawn with ``magscale 1 2``."""
    text = read_text(mag, "Magic layout")
    m = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text)
    scale = re.search(r"magscale (\d+) (\d+)", text)
    if not m or not scale:
        raise BenchwireError(f"{mag}: no FIXED_BBOX or magscale")
    x0, y0, x1, y1 = (int(g) for g in m.groups())
    unit = 0.01 * int(scale.group(1)) / int(scale.group(2))  # um per internal unit (sky130A lambda 0.01 um)
    return (x1 - x0) * unit * (y1 - y0) * unit


def netlist_label(netlist: Path, root: Path) -> str:
    """``netlist`` relative to the checkout ``root`` when inside it."""
    try:
        return str(Path(netlist).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(netlist)


def cell_tasks(cell: Cell, netlist: Path, cond: Conditions, transitions=DEFAULT_TRANSITIONS,
               loads=DEFAULT_LOADS) -> list[ArcTask | PinCapTask]:
    """Every independent ngspice task of one cell: each arc's (edge, transition, load) points,
    then each input pin's capacitance, rise and fall."""
    tasks: list[ArcTask | PinCapTask] = []
    for arc in cell.arcs:
        tasks += arc_tasks(cell, arc, netlist, list(transitions), list(loads), cond)
    for pin in cell.inputs:
        arc = next(a for a in cell.arcs if a.related_pin == pin.name)
        for edge in (Edge.RISE, Edge.FALL):
            tasks.append(PinCapTask(cell=cell.name, netlist=str(netlist), pin=pin.name, edge=edge, output=arc.pin,
                                    supply=cond.supply, thresholds=cond.thresholds, models=cond.models,
                                    side_inputs=arc.side_inputs))
    return tasks


def run_any(task: ArcTask | PinCapTask) -> ArcPoint | PinCapPoint:
    """Run one task of either kind (the pool's work function)."""
    if isinstance(task, PinCapTask):
        return run_pin_cap_task(task)
    return run_task(task)


def belongs(point: ArcPoint, arc) -> bool:
    """True when ``point`` is a run of one of ``arc``'s cases (pins, timing type, edges, side state)."""
    t = point.task
    return ((t.related_pin, t.pin, t.kind) == (arc.related_pin, arc.pin, arc.timing_type.value)
            and any((c.in_edge, c.out_edge, c.side_inputs) == (t.in_edge, t.out_edge, t.side_inputs)
                    for c in arc.all_cases))


def assemble(cell: Cell, points: list, transitions, loads) -> tuple[list[ArcResult], dict[str, dict[str, float]]]:
    """Tables of every arc and capacitances of every input pin of ``cell`` from its measured points.

    An arc with several side-input states keeps, per table and knot, the worst state's value; which
    state that was (knots per state) and each state's own tables go with it (:class:`ArcResult`).
    """
    arcs = []
    for arc in cell.arcs:
        mine = [p for p in points if isinstance(p, ArcPoint) and belongs(p, arc)]
        grid = (list(transitions), [0.0] if is_one_d(arc) else list(loads))
        cases = {f"{e} {st}": tabs for (e, st), tabs in case_tables(mine, *grid).items()}
        arcs.append(ArcResult(arc, tables_from_points(mine, list(transitions), list(loads)),
                              worst_states(mine, list(transitions), list(loads)),
                              cases if len(cases) > 2 else {}))
    caps: dict[str, dict[str, float]] = {}
    for p in points:
        if isinstance(p, PinCapPoint):
            caps.setdefault(p.task.pin, {})[f"{p.task.edge.value}_capacitance"] = p.capacitance
    for pin in cell.inputs:
        c = caps.get(pin.name, {})
        if set(c) != {"rise_capacitance", "fall_capacitance"}:
            raise CheckError(f"{cell.name} pin {pin.name}: capacitance runs missing")
        c["capacitance"] = 0.5 * (c["rise_capacitance"] + c["fall_capacitance"])
    return arcs, caps


def same_netlist(netlist: Path, digest: str, points) -> None:
    """Check that every run of a cell read the netlist version ``digest`` (read before the runs).

    Raises
    ------
    CheckError
        Naming the netlist when some runs read another version (it changed during the
        runs): a table mixed from two netlists is never written.
    """
    other = [p for p in points if p.netlist_sha != digest]
    if other:
        versions = sorted({p.netlist_sha[:12] for p in other})
        raise CheckError(f"{netlist}: changed during characterisation: {len(other)} of {len(points)} runs "
                         f"read another version (sha256 {', '.join(versions)}, not {digest[:12]}); "
                         "run again once it is saved")


def characterize_cells(kit: Kit, cells: list[Cell], root: Path, netlists: dict[str, Path] | None = None,
                       corner: str = DEFAULT_CORNER, transitions=DEFAULT_TRANSITIONS,
                       loads=DEFAULT_LOADS, workers: int | None = None) -> list[CellResult]:
    """Characterise every arc and input pin of ``cells`` as one flat list of tasks in the pool.

    Parameters
    ----------
    netlists : dict, optional
        Cell name -> netlist to simulate; the extracted ``.rc.spice`` beside
        each layout by default.

    Raises
    ------
    RcMismatchError
        Before any run, naming the netlist and its first difference, when a
        netlist's ports or devices differ from the cell's schematic, or its
        capacitance per net or device parameters from a fresh extraction of the
        cell's layout (:func:`benchwire.lvs.rccheck.require_rc_matches`).
    """
    root = Path(root)
    netlists = dict(netlists or {})
    _, cond = conditions(kit, corner)
    tasks: list = []
    spans = []
    read: dict[str, str] = {}
    for cell in cells:
        net = Path(netlists.get(cell.name, cell.netlist(root, "rc", kit.name)))
        if not net.exists():
            raise BenchwireError(f"{net}: netlist missing (run 'benchwire extract' first)")
        # only the schematic's circuit, with the layout's capacitance and device parameters, is characterised
        require_rc_matches(kit, cell, root, net)
        netlists[cell.name] = net
        read[cell.name] = snapshot_digest(net, f"{cell.name} netlist")
        mine = cell_tasks(cell, net, cond, transitions, loads)
        spans.append((cell, len(tasks), len(tasks) + len(mine)))
        tasks += mine
    names = ", ".join(c.name for c in cells)
    points = run_pool(run_any, tasks, workers, f"characterize: {names}")
    out = []
    for cell, a, b in spans:
        same_netlist(netlists[cell.name], read[cell.name], points[a:b])
        arcs, caps = assemble(cell, points[a:b], transitions, loads)
        rel = netlist_label(netlists[cell.name], root)
        area = mag_area(cell.folder(root, kit.name) / f"{cell.name}.mag")
        prov = {"models": cond.models.description, "corner": corner, "simulator": ngspice_version(),
                "netlist_sha256": read[cell.name],
                "netlists": "Magic-extracted with parasitic capacitance (.rc.spice)"
                if rel.endswith(".rc.spice") else rel,
                "pin_capacitance": f"delay-matched through {R_DRIVE / 1e3:g} kohm to the input trip point, "
                                   f"output load {PIN_CAP_LOAD * 1e15:g} fF, each edge its own run"}
        out.append(CellResult(cell, rel, area, caps, arcs, prov))
    return out


def characterize_cell(kit: Kit, cell: Cell, root: Path, netlist: Path | None = None,
                      corner: str = DEFAULT_CORNER, transitions=DEFAULT_TRANSITIONS,
                      loads=DEFAULT_LOADS, workers: int | None = None) -> CellResult:
    """Characterise one cell (see :func:`characterize_cells`); ``netlist`` overrides the extracted one."""
    nets = {cell.name: Path(netlist)} if netlist is not None else None
    return characterize_cells(kit, [cell], root, nets, corner, transitions, loads, workers)[0]
