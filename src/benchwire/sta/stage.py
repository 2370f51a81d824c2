"""Stage ``sta``: OpenSTA reads the Liberty and the ring netlist, writes and reads SDF, and reports
the delays of the three-state buffer's arcs (and the multiplexer's select groups) as the Liberty holds them.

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
from .tristate import DCALC_LOAD, DCALC_TRANSITION, DRIVER, MUX, tristate_report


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


def tristate(run: Run, liberty: Path) -> str:
    """OpenSTA's delays of bw_ebufn_1's three arc kinds (and bw_mux2_1's select groups), checked
    against the Liberty (:func:`benchwire.sta.tristate.tristate_report`), one line per arc edge;
    returns the stage figure's part. A cell the library does not hold whole is named with why."""
    if DRIVER not in run.cells:
        return ""
    missing = absent(run.root, liberty, {c: [a.key for a in get_cell(c).arcs] for c in (DRIVER, MUX)})
    if DRIVER in missing:
        print(f"sta: {DRIVER} skipped: {missing[DRIVER]}; no three-state report")
        return f"; {DRIVER} skipped ({missing[DRIVER]})"
    mux = MUX not in missing
    if not mux:
        print(f"sta: {MUX} left out of the three-state netlist: {missing[MUX]}")
    checks = tristate_report(liberty, run.work("sta", "tristate"), mux)
    at = f"input transition {DCALC_TRANSITION * 1e12:.0f} ps, load {DCALC_LOAD * 1e15:.0f} fF on each output port"
    print(f"sta: report_dcalc ({at}); each delay equal to the Liberty's table at OpenSTA's slew and load:")
    for c in checks:
        a = c.arc
        where = f"{a.transition * 1e12:.1f} ps" + ("" if a.load is None else f", {a.load * 1e15:.2f} fF")
        swap = ("" if c.swap_visible else
                "; the other edge's table is within the rounding here, so an exchange of the two would not show")
        print(f"sta:   {a.label} cell_{a.edge}: {a.delay * 1e12:.3f} ps at {where} "
              f"(Liberty {c.liberty * 1e12:.3f} ps){swap}")
    kinds = sorted({c.arc.timing_type for c in checks if c.arc.cell == DRIVER})
    return (f"; {DRIVER} arcs in report_dcalc equal to the Liberty ({', '.join(kinds)})"
            + (f", {MUX} select groups too" if mux else f", {MUX} not in the library"))


def main(run: Run) -> int:
    """Run the SDF round trip on an N-stage ring of each one-input cell, and report bw_ebufn_1's arcs
    with OpenSTA's delay calculation (when the run names it); 0 when clean.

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
    tri = tristate(run, liberty)
    bar = "no OpenSTA Warning or Error line"
    skipped = f"; skipped (not in the library): {', '.join(missing)}" if missing else ""
    if not done:
        if not missing:
            print(f"sta: n/a: none of {', '.join(run.cells)} is a one-input inverting cell to build a ring of; "
                  "no SDF round trip")
        run.outcome("pass", f"{len(libs)} Liberty file(s) read; SDF round trip n/a (no inverter "
                            f"{'in the library' if missing else 'among the cells'}){skipped}{tri}", bar)
        return 0
    run.outcome("pass", f"{len(libs)} Liberty file(s) read; SDF of {done} ring(s) written and read back"
                        f"{skipped}{tri}", bar)
    return 0
