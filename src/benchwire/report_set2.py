"""The cell set II section of reports/cells.md: how the MUX2 and the tri-state buffer are built and
why, which side-input state each multi-state table keeps, where the enable arc's edges differ most,
and the three-state disable criterion with its study (pure formatting of measured records)."""
from __future__ import annotations

import numpy as np

from .characterize.result import CellResult
from .characterize.tasks import DISABLE_FRACTION
from .verify.compare import tolerance

#: How each cell of the set is built, and why (the layout's Tcl header says the same).
DESIGN = {
    "bw_mux2_1": (
        "transmission-gate MUX2, 12 devices: input inverters A0 -> a0b, A1 -> a1b, S -> sb (nfet 0.42, "
        "pfet 0.65 um); pass gate TG0 a0b -> m (nfet gated by sb, pfet by S) and TG1 a1b -> m (nfet by S, "
        "pfet by sb), nfet 0.42 and pfet 0.65 um each; output inverter m -> X (nfet 0.65, pfet 1.00 um, "
        "the kit's drive-1 output). Every input pin sees gates only, so the input transition describes "
        "what drives the cell (an input straight onto a pass gate would make the delay depend on the "
        "driver, which NLDM cannot hold); the pass gates are driven by the cell's own inverters; the "
        "output inverter restores the level and drives the load."),
    "bw_ebufn_1": (
        "tri-state buffer, 10 devices: input inverter A -> ab, enable inverter TE_B -> te and a second "
        "enable inverter te -> teb (nfet 0.42, pfet 0.65 um each); pull-down stack VGND - nfet(ab) - "
        "nfet(te) - Z (0.65 um each) and pull-up stack VPWR - pfet(ab) - pfet(teb) - Z (1.00 um each): "
        "bw_buf_1's output widths twice in series, as the kit's ebufn_1 beside its buf_1. Both enable "
        "gates are the cell's own edges (te and teb), never the TE_B pin: with TE_B on the pull-up enable "
        "gate, a fast TE_B edge kicked the released Z through that device's gate-drain capacitance (on "
        "schematics a 5 ps TE_B fall moved Z down 0.36 V at 0.5 fF, across the 80 % trip point, before "
        "the nfet turned on). The enable devices sit next to Z (the kit's ebufn_1 puts them at the rails): "
        "disabling cuts Z off directly, so no stack node's charge flows out through Z after the edge and "
        "the disable criterion below is well conditioned."),
}


def worst_state_lines(results: list[CellResult]) -> list[str]:
    """One line per table of each arc run in several side-input states: the state kept at most knots
    (the slower), and at how many of them (pure)."""
    out = []
    for res in results:
        for a in res.arcs:
            for table, counts in a.worst_states.items():
                total = sum(counts.values())
                order = sorted(counts.items(), key=lambda kv: (-kv[1], kv[0]))
                states = ", ".join(f"{st} at {n}" for st, n in order)
                out.append(f"- {res.cell.name} {a.arc.label} `{table}`: the slower state, knot by knot, is "
                           f"{states} of {total} knots.")
    return out


def enable_edges_line(res: CellResult) -> str | None:
    """Where the enable arc's Z->1 and Z->0 delays differ most, in tolerances (5 % or 2 ps) (pure)."""
    arc = next((a for a in res.arcs if a.arc.timing_type.value == "three_state_enable"), None)
    if arc is None:
        return None
    rise, fall = arc.tables["cell_rise"], arc.tables["cell_fall"]
    tol = np.maximum(np.vectorize(tolerance)(rise), np.vectorize(tolerance)(fall))
    ratio = np.abs(rise - fall) / tol
    i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    share = float((ratio > 1.0).mean())
    return (f"- {res.cell.name} {arc.arc.label}: Z->1 and Z->0 delays differ by up to {ratio[i, j]:.1f} "
            f"tolerances (at {arc.tables['index_1'][i] * 1e9:.3g} ns, {arc.tables['index_2'][j] * 1e15:.3g} fF: "
            f"{rise[i, j] * 1e12:.1f} vs {fall[i, j] * 1e12:.1f} ps) and by more than one at "
            f"{100 * share:.0f} % of the knots, so a swap of the two is a value out of tolerance.")


def disable_criterion_text() -> str:
    """The disable criterion, as the Liberty header states it."""
    return (f"Disable criterion: the output is held at the rail opposite its driven level by an ideal "
            f"source; `cell_rise` (0->Z) and `cell_fall` (1->Z) of `three_state_disable` run from TE_B "
            f"crossing its input trip point to the current through that source, in the direction the cell "
            f"drove it, falling for the last time to {DISABLE_FRACTION:g} of its value before the edge (the "
            f"driver's on-current): from then on the disabled cell fights the next driver of the bus with "
            f"less than {DISABLE_FRACTION:g} of its drive. The held output "
            f"takes no load, so the table is over the input transition alone. Its `rise_transition` and "
            f"`fall_transition` are not a voltage transition (the held output does not move): the time the "
            f"drive current takes on its last fall from 80 % to 20 % of its on-value (the header's slew trip "
            f"points), how fast the cell lets go of the bus; OpenSTA warns on a three-state group without "
            f"transition tables, and a constant would be no measurement. A negative delay is a slow "
            f"edge that the cell's own enable inverter turns before TE_B reaches its trip point.")


def format_set2(results: list[CellResult], study: list[str] | None = None) -> str:
    """The section's Markdown (pure): design, worst states, enable edges, disable criterion and study."""
    names = {r.cell.name for r in results}
    lines = ["## Cell set II", ""]
    lines += [f"- {name}: {DESIGN[name]}" for name in DESIGN if name in names]
    worst = worst_state_lines(results)
    if worst:
        lines += ["", "Side-input states: each table of an arc run in several states keeps, knot by knot, the "
                      "largest value over them (the slower delay, the slower transition).", ""] + worst
    edges = [ln for ln in (enable_edges_line(r) for r in results) if ln]
    if edges:
        lines += ["", "Enable arc:", ""] + edges
    if "bw_ebufn_1" in names:
        lines += ["", disable_criterion_text()]
    if study:
        lines += [""] + study
    return "\n".join(lines) + "\n"
