"""Stage ``verify``: Liberty against direct ngspice at held-out points; peer against the kit."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell, get_cell
from ..characterize.flow import DEFAULT_CORNER, conditions
from ..fsutil import write_atomic
from ..kit import Kit
from ..liberty.reader import read_arc_tables
from ..liberty.stage import liberty_path
from ..run import Run
from .compare import compare_tables, direct_points, held_out_points, median_abs_rel, worst_by_table
from .peer import PEER_BARS, kit_cell_netlist, median_abs, peer_errors, plot_histogram

#: Number of held-out (transition, load) points per arc; each runs both input edges.
N_HELD_OUT = 12

#: The kit cell each own cell is compared with.
KIT_PEERS = {"bw_inv_1": "sky130_fd_sc_hd__inv_1"}


@dataclass
class VerifyResult:
    cell: str
    worst: dict          # table -> {ratio, error_s, measured_s, transition_s, load_f}
    held_out_pass: bool
    median_rel: float
    peer: dict           # kind -> median |rel error|
    peer_pass: dict      # kind -> bool

    def to_dict(self) -> dict:
        return self.__dict__.copy()


def verify_cell(kit: Kit, cell: Cell, root: Path, lib: Path, corner: str = DEFAULT_CORNER,
                workers: int | None = None, plot: Path | None = None,
                footnote: str | None = None) -> VerifyResult:
    """Check every arc of ``cell`` in ``lib`` against ngspice on the extracted netlist,
    and (where a kit peer exists) both netlists against the kit's tables.

    ``footnote`` (the run's provenance) is printed under the histogram in ``plot``."""
    _, cond = conditions(kit, corner)
    rc = cell.netlist(root, "rc", kit.name)
    plain = cell.netlist(root, "plain", kit.name)
    worst_all: dict = {}
    comps_all = []
    peer_groups: dict[str, list] = {"extracted": [], "plain": [], "kit netlist": []}
    for arc in cell.arcs:
        tables = read_arc_tables(lib, cell.name, arc.related_pin, arc.pin)
        pts = held_out_points(tables["index_1"], tables["index_2"], N_HELD_OUT)
        tag = f"verify: {cell.name} {arc.related_pin}->{arc.pin}"
        measured = direct_points(cell, arc, rc, cond, pts, workers, f"{tag} extracted")
        comps = compare_tables(tables, measured)
        comps_all += comps
        for table, c in worst_by_table(comps).items():
            worst_all[f"{arc.related_pin}->{arc.pin}:{table}"] = {
                "ratio": c.ratio, "error_s": c.error, "measured_s": c.measured,
                "transition_s": c.transition, "load_f": c.load}
        peer = KIT_PEERS.get(cell.name)
        if peer:
            kt = read_arc_tables(kit.hd_liberty(corner), peer, arc.related_pin, arc.pin)
            peer_groups["extracted"] += peer_errors(kt, measured)
            peer_groups["plain"] += peer_errors(kt, direct_points(cell, arc, plain, cond, pts, workers,
                                                                  f"{tag} plain"))
            # The kit's own netlist of the peer cell, same models and points: how far the
            # shipped tables are from what these models give for the kit's transistors.
            kit_cell = Cell(name=peer, pins=cell.pins, arcs=cell.arcs)
            peer_groups["kit netlist"] += peer_errors(
                kt, direct_points(kit_cell, arc, kit_cell_netlist(kit, peer), cond, pts, workers,
                                  f"{tag} kit netlist {peer}"))
    peer_med = {k: median_abs(v) for k, v in peer_groups.items() if v}
    bars = PEER_BARS
    if plot is not None and peer_med:
        plot_histogram({k: v for k, v in peer_groups.items() if v}, plot,
                       f"own {cell.name} vs kit {KIT_PEERS[cell.name]} tables", footnote)
    return VerifyResult(
        cell=cell.name,
        worst=worst_all,
        held_out_pass=all(v["ratio"] <= 1.0 for v in worst_all.values()),
        median_rel=median_abs_rel(comps_all),
        peer=peer_med,
        peer_pass={k: peer_med[k] <= bars[k] for k in peer_med if k in bars},
    )


def main(run: Run, corner: str = DEFAULT_CORNER) -> int:
    kit, root = run.kit, run.root
    lib = liberty_path(root, kit.name, corner)
    status = 0
    for name in run.cells:
        plot = root / "reports" / f"peer_{name}.png"
        res = verify_cell(kit, get_cell(name), root, lib, corner, workers=run.jobs, plot=plot,
                          footnote=f"run: {run.stamp.line()}")
        record = {"provenance": run.stamp.to_dict(), **res.to_dict()}
        report = write_atomic(root / "reports" / f"verify_{name}.json",
                              json.dumps(record, indent=1, sort_keys=True) + "\n")
        for table, w in sorted(res.worst.items()):
            print(f"verify: {name} {table}: worst error {w['error_s'] * 1e12:+.2f} ps "
                  f"({w['ratio']:.2f} of tolerance)")
        print(f"verify: {name} held-out {'pass' if res.held_out_pass else 'FAIL'}; "
              f"peer medians {', '.join(f'{k} {100 * v:.1f} %' for k, v in res.peer.items())}")
        print(f"verify: wrote {run.show(report)}" + (f", {run.show(plot)}" if res.peer else ""))
        if not res.held_out_pass:
            status = 1
    return status
