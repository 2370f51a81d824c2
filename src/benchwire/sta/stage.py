"""Stage ``sta``: OpenSTA reads the Liberty and the ring netlist, writes and reads SDF.

Any ``Warning`` or ``Error`` line from OpenSTA fails the stage (raised as
ToolError by :func:`benchwire.sta.runner.run_sta`).
"""
from __future__ import annotations

from pathlib import Path

from ..cells import get_cell
from ..errors import BenchwireError, ToolError
from ..liberty.contents import absent
from ..run import Run
from ..ring.predict import sta_ring
from ..ring.stage import STAGES, liberty_path
from .runner import render, run_sta, tcl_path, template_text
from .sdf import ring_sdf_roundtrip


def read_liberty(liberty: Path, workdir: Path) -> str:
    """OpenSTA reads one Liberty file; returns the library name it reports.

    Raises
    ------
    ToolError
        On any OpenSTA warning or error, naming the script.
    """
    script = render(template_text("read_liberty.tcl"), "read_liberty.tcl", liberty=tcl_path(Path(liberty).resolve()))
    res = run_sta(script, workdir, name=f"read_{Path(liberty).stem}")
    for line in res.stdout.splitlines():
        if line.startswith("benchwire: read "):
            return line.split()[-1]
    raise ToolError(f"{res.script}: no library name reported")


def main(run: Run) -> int:
    """Run the SDF round trip on an N-stage ring of each one-input cell; 0 when clean.

    Work folders (scripts, logs, SDF) are in the run folder, under ``sta/``.
    """
    root = run.root
    liberty = liberty_path(root)
    if not liberty.is_file():
        raise BenchwireError(f"{liberty}: Liberty missing (run the liberty stage)")
    libs = sorted((root / "liberty").glob("*.lib"))
    for lib in libs:
        read_liberty(lib, run.work("sta", "read"))
        print(f"sta: {run.show(lib)} read, no warnings")
    done = 0
    inverters = {n: get_cell(n) for n in run.cells if get_cell(n).is_inverter}
    missing = absent(root, liberty, {n: [a.key for a in c.arcs] for n, c in inverters.items()})
    for name, cell in inverters.items():
        if name in missing:
            print(f"sta: {name} skipped: {missing[name]}; no ring of it")
            continue
        for n in STAGES:
            work = run.work("sta", f"{name}_x{n}")
            timing = sta_ring(liberty, cell, work, n)
            chk = ring_sdf_roundtrip(liberty, cell, work, n, timing.slew_rise, timing.slew_fall)
            total = chk.annotated["total"][0]
            print(f"sta: {name} x{n}: {run.show(chk.sdf)} written and read back, {total} arcs annotated, "
                  "no warnings")
            done += 1
    bar = "no OpenSTA Warning or Error line"
    skipped = f"; skipped (not in the library): {', '.join(missing)}" if missing else ""
    if not done:
        if not missing:
            print(f"sta: n/a: none of {', '.join(run.cells)} is a one-input inverting cell to build a ring of; "
                  "no SDF round trip")
        run.outcome("pass", f"{len(libs)} Liberty file(s) read; SDF round trip n/a (no inverter "
                            f"{'in the library' if missing else 'among the cells'}){skipped}", bar)
        return 0
    run.outcome("pass", f"{len(libs)} Liberty file(s) read; SDF of {done} ring(s) written and read back{skipped}", bar)
    return 0
