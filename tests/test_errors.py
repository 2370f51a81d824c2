"""Bad input: one line naming the file (and line), a non-zero exit, and nothing written lost.

Each case runs the real command line in a scratch checkout (but one, which runs a characterisation
task directly: its netlist never passes the RC check); inputs are in tests/cases/errors/.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import pytest

from benchwire.errors import SpiceError
from conftest import run_to_end

CASES = Path(__file__).parent / "cases"
ERRORS = CASES / "errors"
LIB = "liberty/benchwire_sky130A_tt_025C_1v80.lib"
RC = "cells/sky130A/bw_inv_1/bw_inv_1.rc.spice"
RESULT = "runs/sky130A/tt_025C_1v80/bw_inv_1.json"


def benchwire(root: Path, *args: str, env: dict | None = None) -> tuple[int, list[str]]:
    """Run the command line; exit status and the stderr lines that are not progress lines."""
    proc = run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(root), *args],
                      capture_output=True, text=True, env=env)
    assert "Traceback" not in proc.stderr, proc.stderr
    return proc.returncode, [ln for ln in proc.stderr.splitlines() if " runs (" not in ln]


def one_error(status: int, lines: list[str]) -> str:
    assert status == 2, lines
    assert len(lines) == 1 and lines[0].startswith("benchwire: error: "), lines
    return lines[0]


def test_unknown_cell(scratch):
    line = one_error(*benchwire(scratch, "characterize", "--cell", "bw_nope"))
    assert "unknown cell 'bw_nope'" in line and "bw_inv_1" in line


def test_unknown_kit_says_nokit(scratch):
    line = one_error(*benchwire(scratch, "--kit", "nokit", "layout"))
    assert "nokit" in line


def test_kit_not_built_yet_names_its_pending_row(scratch):
    line = one_error(*benchwire(scratch, "--kit", "ihp-sg13g2", "layout"))
    assert "nokit" in line and "PENDING.md row port-ihp-sg13g2" in line and line.endswith("benchwire runs: sky130A")


def test_corner_and_temperature_not_built_yet_name_their_rows(scratch):
    line = one_error(*benchwire(scratch, "characterize", "--corner", "ss"))
    assert "corner 'ss' is not built yet (PENDING.md row corners-ss-ff)" in line
    line = one_error(*benchwire(scratch, "--temp", "85", "all"))
    assert "temperature 85 C is not built yet (PENDING.md row temp-sweep)" in line
    assert not (scratch / "runs").exists(), "refused before any stage ran"


def test_missing_kit_root_says_nokit(scratch, tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "no_kits_here")}
    line = one_error(*benchwire(scratch, "layout", env=env))
    assert "nokit" in line and str(tmp_path / "no_kits_here") in line


def test_netlist_that_is_not_text(scratch):
    shutil.copyfile(ERRORS / "binary.rc.spice", scratch / RC)
    line = one_error(*benchwire(scratch, "characterize"))
    assert f"{scratch / RC}:3: netlist is not text" in line


def test_garbage_device_line_names_the_netlist_and_line(kit, tmp_path):
    """A device ngspice cannot read: ngspice's error is placed at the netlist's own file and line.

    No such netlist passes the RC check (the next test), so the characterisation task is run directly.
    """
    from benchwire.cells import get_cell
    from benchwire.characterize.flow import conditions
    from benchwire.characterize.nldm import arc_tasks
    from benchwire.characterize.tasks import run_task

    net = tmp_path / "bw_inv_1.rc.spice"
    shutil.copyfile(ERRORS / "garbage_device.rc.spice", net)
    cell = get_cell("bw_inv_1")
    _, cond = conditions(kit)
    task = arc_tasks(cell, cell.arcs[0], net, [20e-12], [1e-15], cond)[0]
    with pytest.raises(SpiceError) as err:
        run_task(task)
    line = str(err.value)
    assert f"{net.resolve()}:6: ngspice: " in line and "no_such_device_model" in line and "\n" not in line


def test_device_the_layout_does_not_give_is_refused_before_ngspice(scratch):
    """The same netlist, its junk device added to the schematic too: the RC check's layout comparison
    refuses it in one line naming the netlist, before any ngspice run."""
    shutil.copyfile(ERRORS / "garbage_device.rc.spice", scratch / RC)
    sch = scratch / RC.replace(".rc.spice", ".sch.spice")
    junk = next(ln for ln in (ERRORS / "garbage_device.rc.spice").read_text().splitlines() if ln.startswith("Xjunk"))
    sch.write_text(sch.read_text().replace(".ends", junk + "\n.ends"))
    line = one_error(*benchwire(scratch, "characterize", "--jobs", "2"))
    assert line.startswith(f"benchwire: error: {(scratch / RC).resolve()}: .subckt bw_inv_1 differs from a fresh "
                           "Magic extraction of the layout (bw_inv_1.mag): bw_inv_1.rc.spice: net ")
    assert not (scratch / RESULT).exists()


def judged(scratch: Path, cell: str = "bw_inv_2") -> Path:
    """``scratch`` with ``cell``'s characterisation result (the committed tables) and its verdict record
    (the verify stage: status 0, or 1 for a missed gate), so that the liberty stage may write it."""
    from conftest import write_results

    write_results(scratch, (cell,))
    status, lines = benchwire(scratch, "verify", "--cell", cell)
    assert status in (0, 1), lines
    return scratch


def test_non_number_in_a_liberty_table_names_file_and_line(scratch):
    """A --cell merge reads every value of the cells it keeps: one line naming the file and line."""
    judged(scratch)
    shutil.copyfile(ERRORS / "nonnumber_table.lib", scratch / LIB)
    line = one_error(*benchwire(scratch, "liberty", "--cell", "bw_inv_2"))
    assert f"{scratch / LIB}:120: cell bw_inv_1 pin Y arc A cell_fall values: '12.x5' is not a number" in line
    assert (scratch / LIB).read_bytes() == (ERRORS / "nonnumber_table.lib").read_bytes()


def test_malformed_liberty_names_the_file(scratch):
    judged(scratch)
    shutil.copyfile(CASES / "liberty" / "malformed.lib", scratch / LIB)
    line = one_error(*benchwire(scratch, "liberty", "--cell", "bw_inv_2"))
    assert str(scratch / LIB) in line


def test_truncated_result_names_the_file_and_keeps_the_library(scratch):
    (scratch / RESULT).parent.mkdir(parents=True)
    shutil.copyfile(ERRORS / "truncated_result.json", scratch / RESULT)
    before = (scratch / LIB).read_bytes()
    line = one_error(*benchwire(scratch, "liberty"))
    assert f"{scratch / RESULT}: cannot read characterisation result" in line
    assert (scratch / LIB).read_bytes() == before
    assert [p.name for p in (scratch / "liberty").iterdir()] == [Path(LIB).name], "no temporary left"


def test_missing_checkout_names_the_folder(tmp_path):
    line = one_error(*benchwire(tmp_path, "layout"))
    assert str(tmp_path) in line


def test_stray_brace_in_the_committed_liberty_is_refused_before_a_cell_merge(scratch, library):
    """A stray '}' between two cells closes the library early: a --cell merge must not take the cells
    before it for the whole library (it used to write 2 cells of 6 and pass). One line naming the file
    and the line of the brace, exit 2, the file as it was."""
    from benchwire.characterize.stage import result_path

    results, _ = library
    results["bw_inv_1"].save(result_path(scratch, "sky130A", "tt_025C_1v80", "bw_inv_1"))
    status, lines = benchwire(scratch, "verify", "--cell", "bw_inv_1")
    assert status in (0, 1), lines
    lib = scratch / LIB
    lines = lib.read_text().split("\n")
    at = lines.index("  cell (bw_inv_4) {")
    lines.insert(at, "}")
    lib.write_text("\n".join(lines))
    before = lib.read_bytes()
    line = one_error(*benchwire(scratch, "liberty", "--cell", "bw_inv_1"))
    assert line == (f"benchwire: error: {lib}:{at + 1}: library (benchwire_sky130A_tt_025C_1v80) closes at line "
                    f"{at + 1}, but the file goes on at line {at + 2}: cell (bw_inv_4) {{"), line
    assert lib.read_bytes() == before
    assert [p.name for p in lib.parent.iterdir()] == [lib.name], "no temporary left"
