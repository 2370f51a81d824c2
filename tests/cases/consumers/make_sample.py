"""Write tests/cases/consumers/sample.lib: a small library for OpenSTA's and Yosys's tests of cell set II.

bw_mux2_1 and bw_ebufn_1 are characterised here with ngspice on a coarse grid (3 input transitions
by 3 loads) from their schematic netlists beside this script (the layouts are not drawn yet);
bw_inv_1, bw_nand2_1 and bw_buf_1 (ABC needs a buffer) are taken from the committed library value
for value. The two new cells' areas are placeholders, stated in the header: there is no layout to
measure them on. Run from the checkout:

    PYTHONPATH=$PWD/src python tests/cases/consumers/make_sample.py --jobs 2

It also writes sample_dcalc.txt: what OpenSTA prints, verbatim and warnings included, running the
package's report_dcalc template (benchwire.sta.tristate) on the sample; the parser's tests read it.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from benchwire.cells import CELLS, get_cell
from benchwire.characterize.flow import assemble, cell_tasks, conditions, run_any
from benchwire.characterize.result import ArcResult, CellResult
from benchwire.fsutil import write_atomic
from benchwire.kit import load_kit
from benchwire.liberty.header import read_header
from benchwire.liberty.reader import arc_selector, cell_text, read_arc_tables, read_pin_caps
from benchwire.liberty.stage import library_name
from benchwire.liberty.writer import format_liberty
from benchwire.pool import run_pool
from benchwire.spice.runner import ngspice_version
from benchwire.sta.runner import render, tcl_path, template_text
from benchwire.sta.tristate import DCALC_LOAD, DCALC_TRANSITION, DIGITS, TOP, tristate_verilog

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
#: The sample's grid: input transitions (s) and loads (F).
TRANSITIONS = (10e-12, 150e-12, 1.5e-9)
LOADS = (1e-15, 10e-15, 100e-15)
#: Cells characterised here, from the schematic netlists in this folder.
NEW = ("bw_mux2_1", "bw_ebufn_1")
#: Cells taken from the committed library as they are.
KEPT = ("bw_inv_1", "bw_nand2_1", "bw_buf_1")
#: One placement site of the kit's standard-cell rows (um), for the placeholder areas.
SITE_W, SITE_H = 0.46, 2.72
#: Placeholder width in sites of each new cell (no layout yet): half its device count plus two.
SITES = {"bw_mux2_1": 12 // 2 + 2, "bw_ebufn_1": 8 // 2 + 2}


def committed_result(lib: Path, name: str) -> CellResult:
    """The committed library's cell ``name`` as a result (tables, pin capacitances, area; no runs)."""
    cell = get_cell(name)
    arcs = []
    for a in cell.arcs:
        tab = read_arc_tables(lib, name, a.related_pin, a.pin, **arc_selector(a))
        arcs.append(ArcResult(a, {k: v for k, v in tab.items() if k not in ("timing_sense", "timing_type", "when")}))
    area = float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", cell_text(lib, name)).group(1))
    return CellResult(cell, str(cell.netlist(ROOT, "rc").relative_to(ROOT)), area, read_pin_caps(lib, name), arcs)


def characterised(names, jobs: int) -> list[CellResult]:
    """``names`` characterised on the sample grid from this folder's schematic netlists."""
    kit = load_kit("sky130A")
    _, cond = conditions(kit)
    tasks, spans = [], []
    for name in names:
        mine = cell_tasks(get_cell(name), HERE / f"{name}.spice", cond, TRANSITIONS, LOADS)
        spans.append((name, len(tasks), len(tasks) + len(mine)))
        tasks += mine
    points = run_pool(run_any, tasks, jobs, "sample: " + ", ".join(names))
    out = []
    for name, a, b in spans:
        arcs, caps = assemble(get_cell(name), points[a:b], TRANSITIONS, LOADS)
        prov = {"models": cond.models.description, "corner": "tt_025C_1v80", "simulator": ngspice_version(),
                "netlists": f"schematic netlists {HERE.relative_to(ROOT)}/<cell>.spice (new cells); "
                            "Magic-extracted with parasitic capacitance (.rc.spice) (kept cells)"}
        out.append(CellResult(get_cell(name), f"{HERE.relative_to(ROOT)}/{name}.spice",
                              SITES[name] * SITE_W * SITE_H, caps, arcs, prov))
    return out


def sample_text(new: list[CellResult], kept: list[CellResult]) -> str:
    """The sample library: ``new`` and ``kept`` in library order, and a note on what it is."""
    kit = load_kit("sky130A")
    h = read_header(kit.hd_liberty("tt_025C_1v80"))
    text = format_liberty(library_name("sky130A", "tt_025C_1v80"), h, new + kept, new[0].provenance,
                          order=tuple(CELLS))
    note = [" * Sample for the tests of OpenSTA and Yosys on cell set II, written by "
            f"{Path(__file__).relative_to(ROOT)}:",
            f" * {', '.join(NEW)} on a {len(TRANSITIONS)} x {len(LOADS)} grid from their schematic netlists;",
            f" * {', '.join(KEPT)} taken from the committed library as they are.",
            " * Areas of " + ", ".join(f"{n} ({SITES[n]} sites)" for n in NEW)
            + " are placeholders (layouts not drawn): half the device count plus two sites of "
            + f"{SITE_W} x {SITE_H} um."]
    head, rest = text.split("\n */\n", 1)
    return head + "\n" + "\n".join(note) + "\n */\n" + rest


def dcalc_text(lib: Path) -> str:
    """What OpenSTA prints on the package's report_dcalc template over ``lib`` (warnings kept: this
    is a record of the tool's output, not a check)."""
    h = read_header(lib)
    with tempfile.TemporaryDirectory() as tmp:
        verilog = Path(tmp) / f"{TOP}.v"
        verilog.write_text(tristate_verilog(True))
        script = Path(tmp) / "dcalc.tcl"
        # the library and netlist by name, from the working folder: the record holds no machine path
        shutil.copyfile(lib, Path(tmp) / lib.name)
        script.write_text(render(template_text("tristate_dcalc.tcl"), "tristate_dcalc.tcl",
                                 liberty=tcl_path(lib.name), verilog=tcl_path(verilog.name), top=TOP,
                                 transition=f"{DCALC_TRANSITION / h.time_scale:.9g}",
                                 load=f"{DCALC_LOAD / h.cap_scale:.9g}", digits=DIGITS, mux=1))
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp,
                              capture_output=True, text=True, check=True)
    return proc.stdout


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, default=HERE / "sample.lib")
    ap.add_argument("--dcalc-only", action="store_true", help="only rewrite the report record of the sample")
    args = ap.parse_args()
    if not args.dcalc_only:
        lib = ROOT / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib"
        new = characterised(NEW, args.jobs)
        kept = [committed_result(lib, n) for n in KEPT]
        write_atomic(args.out, sample_text(new, kept))
        print(f"wrote {args.out}")
    record = args.out.with_name(f"{args.out.stem}_dcalc.txt")
    write_atomic(record, dcalc_text(args.out))
    print(f"wrote {record}")


if __name__ == "__main__":
    main()
