"""Stage ``synth``: Yosys maps a 4-bit adder onto the library; SAT proves it; OpenSTA times it. With the
three-state buffer in the library, a design with a tri-state bus and a 2:1 multiplexer is mapped and
proved too."""
from __future__ import annotations

from collections import Counter
from contextlib import contextmanager
from importlib import resources
from pathlib import Path
from typing import Iterator

from ..cells import CELLS, Cell
from ..errors import BenchwireError, CheckError
from ..liberty.contents import absent, library_arcs
from ..run import Run
from ..ring.stage import liberty_path
from .functions import Logic, prove_cell_functions
from .runner import library_logic, map_design, prove_equivalent
from .timing import time_mapped
from .tristate import TRISTATE_DESIGN, TRISTATE_TOP, map_tristate_design, prove_tristate_equivalent, tristate_design

#: The packaged design (``benchwire/synth/templates/<DESIGN>``) and its top module.
DESIGN = "adder4.v"
TOP = "adder4"
#: The path OpenSTA reports: carry in to carry out, through every bit.
FROM_PORT, TO_PORT = "cin", "cout"
#: Transition of every input (s) and load on every output (F) for the timing report.
IN_TRANSITION = 50e-12
OUT_LOAD = 10e-15


@contextmanager
def design_file() -> Iterator[Path]:
    """The packaged adder as a file on disk (works from an installed package too)."""
    with resources.as_file(resources.files("benchwire.synth").joinpath("templates", DESIGN)) as path:
        yield path


#: The three-state buffer and the multiplexer the tri-state design is for.
TRISTATE_CELL, MUX_CELL = "bw_ebufn_1", "bw_mux2_1"


def expected_logic(cells: dict[str, Cell] = CELLS) -> dict[str, Logic]:
    """Cell name -> its :class:`benchwire.synth.functions.Logic` (inputs, output, function, and the
    output's ``three_state`` condition, None for a driven output) as benchwire declares them."""
    out = {}
    for name, cell in cells.items():
        if len(cell.outputs) == 1 and cell.outputs[0].function:
            o = cell.outputs[0]
            out[name] = Logic(tuple(p.name for p in cell.inputs), o.name, o.function, o.three_state)
    return out


def tristate(run: Run, liberty: Path, missing: dict[str, str]) -> str:
    """Map the packaged tri-state design (:mod:`benchwire.synth.tristate`) and prove it equal to its
    RTL, when the run names the three-state buffer and the library holds it; one line each, and
    whether ABC took the library's multiplexer. Returns the stage figure's part."""
    if TRISTATE_CELL not in run.cells:
        return ""
    if TRISTATE_CELL in missing:
        print(f"synth: {TRISTATE_DESIGN} skipped: {TRISTATE_CELL} {missing[TRISTATE_CELL]}; no tri-state bus mapped")
        return f"; {TRISTATE_DESIGN} skipped ({TRISTATE_CELL}: {missing[TRISTATE_CELL]})"
    work = run.work("synth", "tristate")
    with tristate_design() as design:
        m = map_tristate_design(liberty, design, TRISTATE_TOP, work)
        prove_tristate_equivalent(liberty, design, TRISTATE_TOP, m.netlist, work)
    # each bus with its drivers counted by cell type ("net bus driven by 2 bw_ebufn_1")
    counted = {net: sorted(Counter(kind for _, kind in d).items()) for net, d in m.buses.items()}
    buses = "; ".join(f"net {net} driven by " + ", ".join(f"{n} {k}" for k, n in c) for net, c in counted.items())
    mux = (f"the 2:1 multiplexer mapped by abc onto {MUX_CELL}" if MUX_CELL in m.cells else
           f"abc did not use {MUX_CELL} for the 2:1 multiplexer"
           + (f" ({MUX_CELL} {missing[MUX_CELL]})" if MUX_CELL in missing else ""))
    print(f"synth: {TRISTATE_DESIGN} mapped (tribuf, techmap of $_TBUF_ onto {TRISTATE_CELL}, abc -liberty) to "
          f"{dict(sorted(m.cells.items()))}, proved equal to the RTL (SAT, undriven bus 0 and 1); {buses}; {mux}; "
          f"wrote {run.show(m.netlist)}")
    for w in m.warnings:
        print(f"synth: yosys warned while mapping {TRISTATE_DESIGN} (not a failure): {w}")
    return (f"; {TRISTATE_TOP} mapped with {m.cells[TRISTATE_CELL]} {TRISTATE_CELL} on its bus, equal to the RTL, "
            + (f"mux onto {MUX_CELL}" if MUX_CELL in m.cells else f"mux not onto {MUX_CELL}"))


def main(run: Run) -> int:
    """Map, prove and time the packaged adder on the Liberty; 0 when every check holds.

    Every cell of the run that the Liberty holds must be read by yosys as its declared
    function; a cell the liberty stage left out is skipped with one line naming it and why.
    The library must hold a buffer (ABC needs one). The mapped netlist, scripts and logs are
    in the run folder, under ``synth/``.
    """
    liberty = liberty_path(run.root)
    if not liberty.is_file():
        raise BenchwireError(f"{liberty}: Liberty missing (run the liberty stage)")
    work = run.work("synth")
    missing = absent(run.root, liberty, {c: [a.key for a in CELLS[c].arcs] for c in run.cells})
    have = library_arcs(liberty)
    gone = [c for c in missing if c not in have]
    for cell, why in missing.items():
        print(f"synth: {cell} skipped: {why}; its function is not proved and abc maps without it" if cell in gone
              else f"synth: {cell}: {why}; abc may map onto it without that arc's timing")
    proved = prove_cell_functions(liberty, expected_logic({c: CELLS[c] for c in run.cells if c not in gone}), work)
    print(f"synth: yosys reads {len(proved)} cells of {run.show(liberty)} as their declared functions "
          f"({', '.join(proved)})")
    with design_file() as design:
        m = map_design(liberty, design, TOP, work)
        prove_equivalent(liberty, design, TOP, m.netlist, work)
    kinds = {library_logic(liberty)[c].kind for c in m.cells}
    if "inverter" not in kinds or not kinds & {"nand2", "nor2"}:
        raise CheckError(f"{m.netlist}: mapped adder uses {m.cells}; expected an inverter and a NAND2 or NOR2")
    path = time_mapped(liberty, m.netlist, TOP, FROM_PORT, TO_PORT, IN_TRANSITION, OUT_LOAD, work)
    stages = sum(1 for p in path.points if "/" in p.pin)
    print(f"synth: {DESIGN} mapped by abc -liberty to {dict(sorted(m.cells.items()))}, "
          f"proved equal to the RTL (SAT); wrote {run.show(m.netlist)}")
    print(f"synth: OpenSTA {FROM_PORT} -> {TO_PORT}: {path.arrival * 1e12:.1f} ps through {stages} cells "
          f"(input transition {IN_TRANSITION * 1e12:.0f} ps, load {OUT_LOAD * 1e15:.0f} fF), no warnings")
    tri = tristate(run, liberty, missing)
    run.outcome("pass", f"{TOP} mapped to {sum(m.cells.values())} cells of {len(m.cells)} kinds, equal to the RTL; "
                        f"{FROM_PORT} -> {TO_PORT} {path.arrival * 1e12:.1f} ps"
                        + (f"; not in the library: {', '.join(gone)}" if gone else "") + tri,
                "yosys reads every cell as its declared function (a three-state output's data and enable), "
                "SAT equivalence, OpenSTA with no Warning/Error")
    return 0
