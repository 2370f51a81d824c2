"""Kit-peer runs: the kit's table knots, the netlists compared there and their ngspice tasks.

The peer points are the knots of the kit's own tables (every ``index_1`` x ``index_2`` of each
arc), the values the kit actually ships; each is run directly in ngspice, both input edges, on
every netlist kind of :data:`PEER_KINDS`, and compared with the kit value at that exact knot
(:func:`benchwire.verify.peer.knot_errors`; nothing of the kit's is interpolated).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..cells import Arc, Cell
from ..characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS, Conditions, arc_tasks
from ..characterize.tasks import ArcTask
from ..errors import BenchwireError
from ..extract.magic_extract import extract
from ..fsutil import cache_root, read_text, sha256_of, write_atomic
from ..kit import Kit
from ..layout.tool import run_folder
from ..liberty.header import LibertyError
from ..liberty.reader import AXIS_RTOL
from ..spice.netlist import logical_lines

#: The kit cell each own cell is compared with: the specification's sanity peers (a bar on each), and
#: beside them, as information only, cell set II against the kit cells of the same function (built
#: differently: the kit's mux2_1 steers clocked inverters, ours transmission gates).
KIT_PEERS = {"bw_inv_1": "sky130_fd_sc_hd__inv_1", "bw_nand2_1": "sky130_fd_sc_hd__nand2_1",
             "bw_mux2_1": "sky130_fd_sc_hd__mux2_1", "bw_ebufn_1": "sky130_fd_sc_hd__ebufn_1"}
#: Cells whose peer is information, not a gate: their extracted netlist alone runs at the kit's knots,
#: under a kind that has no bar. Their disable arcs are not compared here (the kit states no criterion;
#: the disable study sets the kit's disable tables beside ours).
INFO_PEERS = ("bw_mux2_1", "bw_ebufn_1")
INFO_KIND = "extracted, information"
#: Netlist kinds run at the kit's knots: own extracted (RC) and plain netlists (each with its bar,
#: :data:`benchwire.verify.peer.PEER_BARS`), and beside them, as information, the kit's own netlist
#: and the kit's own layout put through benchwire's extraction (RC netlist).
PEER_KINDS = ("extracted", "plain", "kit netlist", "kit layout")
#: How the peer points are chosen, as the reports state it.
#: Our characterisation grid (s, F): the kit's knots must lie inside it. The Liberty under verification
#: is not used for this, so a faulty one (a unit off by 1000) is still caught by its values.
OWN_GRID = {"index_1": np.asarray(DEFAULT_TRANSITIONS, float), "index_2": np.asarray(DEFAULT_LOADS, float)}
KNOT_SCHEME = ("the kit's own table knots: every index_1 x index_2 of each kit arc, both input edges, "
               "compared with the kit value at that exact knot (no interpolation of the kit table)")


def kit_cell_netlist(kit: Kit, cell: str) -> Path:
    """The kit's own (plain) netlist of ``cell``, copied at run time into the cache folder.

    Used to tell how far the kit's shipped tables are from the kit's own netlist
    simulated with the same models: a measured reason for peer differences.
    """
    src = kit.hd_spice
    keep, inside = [], False
    for line in logical_lines(read_text(src, "kit cell netlist")):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
        if inside:
            keep.append(line)
            if tok[0].lower() == ".ends":
                break
    if not keep:
        raise BenchwireError(f"{src}: no subckt {cell}")
    text = "\n".join(keep) + "\n"
    path = cache_root() / "kitcells" / f"{cell}-{sha256_of(text)[:12]}.spice"
    if not path.exists():
        write_atomic(path, text)
    return path


def kit_layout_mag(kit: Kit, cell: str) -> Path:
    """The kit's shipped Magic layout of ``cell`` (``libs.ref/sky130_fd_sc_hd/mag/<cell>.mag``)."""
    return kit.root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"


def kit_layout_netlist(kit: Kit, cell: str) -> Path:
    """The kit's own layout of ``cell`` extracted by benchwire (:func:`extract`), its RC netlist.

    Magic runs in a throw-away folder every time (about a second); the netlist is kept in the
    cache folder under a name from its own text, so a changed extraction is a new file and the
    ngspice cache keys on what ngspice reads.

    Raises
    ------
    ToolError
        Naming the layout, when it is missing or Magic fails on it.
    """
    mag = kit_layout_mag(kit, cell)
    with run_folder("kitlayout") as folder:
        got = extract(kit, mag, folder / f"{cell}.spice", folder / f"{cell}.rc.spice")
        text = got.rc.read_text()
    path = cache_root() / "kitlayouts" / f"{cell}-{sha256_of(text)[:12]}.rc.spice"
    if not path.exists():
        write_atomic(path, text)
    return path


def knot_points(kit_tables: dict, own_grid: dict, kit_lib: Path, kit_cell: str, where: str,
                rtol: float = AXIS_RTOL) -> list[tuple[float, float]]:
    """Every knot (transition, load) of a kit arc's tables, refused unless inside our grid (pure).

    Parameters
    ----------
    kit_tables : dict
        The kit's tables of one arc (:func:`benchwire.liberty.reader.read_arc_tables`, SI).
    own_grid : dict
        Our grid (:data:`OWN_GRID`): ``index_1`` transitions (s), ``index_2`` loads (F).
    kit_lib : Path
        The kit's Liberty, named in the refusal.
    kit_cell, where : str
        Kit cell and arc (``"A->Y"``), named in the refusal.
    rtol : float
        Relative slack on our grid's ends (the Liberty reader's axis precision).

    Returns
    -------
    list of (float, float)
        ``len(index_1) * len(index_2)`` knots, transitions outermost, each the kit's value as read.

    Raises
    ------
    LibertyError
        One line naming ``kit_lib``, when a kit knot lies outside our grid on either axis (a kit
        value is never extrapolated, and our tables hold nothing there).
    """
    for axis, name, unit in (("index_1", "transition", "s"), ("index_2", "load", "F")):
        kit_ax, own_ax = np.asarray(kit_tables[axis], float), np.asarray(own_grid[axis], float)
        lo, hi = float(np.min(own_ax)), float(np.max(own_ax))
        outside = [float(v) for v in kit_ax if v < lo * (1 - rtol) or v > hi * (1 + rtol)]
        if outside:
            raise LibertyError(f"{kit_lib}: cell {kit_cell} arc {where}: {axis} knot {outside[0]:.6g} {unit} lies "
                               f"outside benchwire's {name} grid {lo:.6g} to {hi:.6g} {unit}; a kit value is "
                               f"never extrapolated")
    return [(float(tr), float(ld)) for tr in kit_tables["index_1"] for ld in kit_tables["index_2"]]


def peer_netlists(kit: Kit, kit_cell: str, rc: Path, plain: Path, info_only: bool = False) -> dict[str, Path]:
    """Netlist kind -> netlist run at the knots (:data:`PEER_KINDS`; for an information-only peer, the
    extracted netlist alone under :data:`INFO_KIND`)."""
    if info_only:
        return {INFO_KIND: rc}
    return {"extracted": rc, "plain": plain, "kit netlist": kit_cell_netlist(kit, kit_cell),
            "kit layout": kit_layout_netlist(kit, kit_cell)}


def knot_tasks(cell: Cell, kit_cell: str, arc: Arc, netlists: dict[str, Path], points,
               cond: Conditions) -> dict[str, list[ArcTask]]:
    """Kind -> the ngspice tasks of one arc at ``points``, both input edges.

    The kit's netlists hold the subcircuit ``kit_cell``; they run with our cell's pins and arcs.
    """
    kit_as_ours = Cell(name=kit_cell, pins=cell.pins, arcs=cell.arcs)
    if arc.timing_type.value == "three_state_disable":
        raise BenchwireError(f"cell {cell.name} arc {arc.label}: disable arcs have no knot peer")
    out = {}
    for kind, net in netlists.items():
        who = kit_as_ours if kind.startswith("kit") else cell
        out[kind] = [t for tr, ld in points for t in arc_tasks(who, arc, net, [tr], [ld], cond)]
    return out


def kit_selector(arc: Arc) -> dict[str, str]:
    """The :func:`benchwire.liberty.reader.read_arc_tables` keywords that pick the kit's group of ``arc``:
    its timing type when three-state, its sense for one of several groups of a pin pair (the kit writes
    no ``when``)."""
    return {"timing_type": arc.timing_type.value if arc.is_three_state else "",
            "timing_sense": arc.group if arc.group in ("positive_unate", "negative_unate") else ""}
