"""Stage ``synth``: Yosys maps a small design onto the library; OpenSTA links the result."""
from __future__ import annotations

from importlib import resources

from ..cells import get_cell
from ..errors import BenchwireError
from ..run import Run
from ..ring.stage import liberty_path
from ..sta.runner import render as sta_render
from ..sta.runner import run_sta, tcl_path
from ..sta.runner import template_text as sta_template
from .runner import map_design

#: The packaged design and its top module.
DESIGN = "inv_logic.v"
TOP = "inv_logic"


def _is_inverter(cell) -> bool:
    return (
        len(cell.inputs) == 1
        and len(cell.outputs) == 1
        and cell.outputs[0].function == f"(!{cell.inputs[0].name})"
    )


def main(run: Run) -> int:
    """Map the packaged design onto the Liberty's inverter; 0 when only that cell is used.

    The mapped netlist, scripts and logs are in the run folder, under ``synth/``.
    """
    root, cells = run.root, run.cells
    liberty = liberty_path(root)
    if not liberty.is_file():
        raise BenchwireError(f"{liberty}: Liberty missing (run the liberty stage)")
    inverters = [c for c in map(get_cell, cells) if _is_inverter(c)]
    if not inverters:
        raise BenchwireError(f"synth: no inverter among {', '.join(cells)}")
    cell = inverters[0]
    work = run.work("synth")
    with resources.as_file(resources.files("benchwire.synth").joinpath("templates", DESIGN)) as design:
        m = map_design(liberty, design, TOP, cell, work)
    script = sta_render(
        sta_template("mapped.tcl"), "mapped.tcl", liberty=tcl_path(liberty.resolve()),
        verilog=tcl_path(m.netlist.resolve()), top=TOP,
    )
    run_sta(script, work, name="mapped")
    print(f"synth: {DESIGN} mapped to {m.cells} and linked by OpenSTA with no warnings; "
          f"wrote {run.show(m.netlist)}")
    return 0
