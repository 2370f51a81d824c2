"""The main job as a user meets it: a ``--cell`` run updates its cells and keeps the others, in every
stage; a rerun that reproduces the values leaves the checkout clean; the run ends with a summary.

One scratch checkout (a git repository holding the committed cells, Liberty and reports) runs
``benchwire all --cell bw_nor2_1 --cell bw_nor2_1`` twice through the real command line; each
test below checks one stage's part of it. (A two-input cell without a kit peer: what a missed gate
leaves out is tests/test_gates.py's.)
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchwire.cells import CELLS
from benchwire.liberty.merge import library_parts
from benchwire.report import table_lines
from conftest import run_to_end

LIB = "liberty/benchwire_sky130A_tt_025C_1v80.lib"
CELL = "bw_nor2_1"
OTHERS = [c for c in CELLS if c != CELL]
STAGE_NAMES = ("layout", "drc", "extract", "lvs", "characterize", "verify", "liberty", "sta", "synth", "ring",
               "path", "devices", "symmetry")


def git(root: Path, *args: str) -> str:
    return run_to_end(["git", "-C", str(root), *args], capture_output=True, text=True, check=True).stdout


def committed_checkout(dest: Path, root: Path) -> Path:
    """A git repository at ``dest`` holding the checkout's cells, Liberty, reports and PENDING.md."""
    dest.mkdir(parents=True)
    for folder in ("cells", "liberty", "reports"):
        shutil.copytree(root / folder, dest / folder)
    for name in ("PENDING.md", ".gitignore"):
        shutil.copyfile(root / name, dest / name)
    (dest / "pyproject.toml").write_text("")
    git(dest, "init", "-q")
    git(dest, "add", "-A", "-f")
    git(dest, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "committed samples")
    return dest


def benchwire(root: Path, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k != "SOURCE_DATE_EPOCH"}
    return run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(root), *args],
                      capture_output=True, text=True, env=env)


def snapshot(root: Path) -> dict[str, bytes]:
    """Bytes of every committed file under cells/, liberty/ and reports/."""
    return {str(p.relative_to(root)): p.read_bytes() for d in ("cells", "liberty", "reports")
            for p in sorted((root / d).rglob("*")) if p.is_file()}


@pytest.fixture(scope="module")
def partial(root, tmp_path_factory):
    """(checkout, files before, first run, second run): ``all`` on one cell named twice, run twice."""
    co = committed_checkout(tmp_path_factory.mktemp("partial") / "co", root)
    before = snapshot(co)
    first = benchwire(co, "all", "--cell", CELL, "--cell", CELL)
    assert first.returncode == 0, first.stdout[-3000:] + first.stderr[-3000:]
    git(co, "add", "-A", "-f", "cells", "liberty", "reports")
    git(co, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty", "-m", "first run")
    second = benchwire(co, "all", "--cell", CELL)
    assert second.returncode == 0, second.stdout[-3000:] + second.stderr[-3000:]
    return co, before, first, second


def ledger(co: Path, out: str) -> dict:
    folder = re.search(r"run folder (\S+);", out).group(1)
    return json.loads((co / folder / "ledger.json").read_text())["stages"]


def test_second_identical_run_leaves_the_checkout_clean(partial):
    co, _, _, second = partial
    assert git(co, "status", "--porcelain", "--untracked-files=no") == ""
    written = re.findall(r"^  (\S+) \((\w+)\)$", second.stdout, re.M)
    committed = [(p, s) for p, s in written if not p.startswith("runs/")]
    assert committed and all(s == "unchanged" for _, s in committed), committed


@pytest.mark.parametrize("stage", ["layout", "drc", "extract", "lvs"])
def test_cell_stages_touch_only_the_named_cell(partial, stage):
    co, before, first, _ = partial
    led = ledger(co, first.stdout)[stage]
    assert led["cells"] == [CELL] and led["status"] == 0
    assert not [ln for ln in led["lines"] if any(f": {c}:" in ln for c in OTHERS)]
    after = snapshot(co)
    for other in OTHERS:
        assert {k: v for k, v in after.items() if f"/{other}/" in k} == \
               {k: v for k, v in before.items() if f"/{other}/" in k}


def test_characterize_and_verify_write_only_the_named_cell(partial):
    co, _, first, _ = partial
    results = sorted(p.name for p in (co / "runs" / "sky130A" / "tt_025C_1v80").glob("*.json"))
    assert results == [f"{CELL}.json", f"{CELL}.verdicts.json"]
    assert "characterize  pass: 1 cell(s), 2 arc(s)" in first.stdout


def test_liberty_keeps_every_other_cell_and_writes_the_named_one_once(partial, root):
    co, before, first, _ = partial
    parts = library_parts(co / LIB)
    assert list(parts.cells) == list(CELLS)
    old = library_parts(root / LIB)
    for other in OTHERS:
        assert parts.cells[other] == old.cells[other]
        assert parts.notes[other] == old.notes[other]
    assert (co / LIB).read_text().count(f"cell ({CELL})") == 1
    assert "liberty       pass: 8 cells (1 from this run, 7 kept)" in first.stdout


def test_sta_and_ring_say_they_do_not_apply_and_the_run_goes_on(partial):
    co, before, first, _ = partial
    assert re.search(rf"^sta: n/a: none of {CELL} is a one-input inverting cell", first.stdout, re.M)
    assert re.search(rf"^ring: n/a: no ring of {CELL} \(not one-input inverting cells\)", first.stdout, re.M)
    assert re.search(r"^  ring +n/a: ", first.stdout, re.M)
    assert (co / "reports" / "ring.json").read_bytes() == before["reports/ring.json"]
    led = ledger(co, first.stdout)
    assert list(led) == list(STAGE_NAMES) and all(v["status"] == 0 for v in led.values())


def test_verify_and_cells_report_keep_the_other_cells(partial):
    co, before, _, _ = partial
    after = snapshot(co)
    for other in OTHERS:
        assert after[f"reports/verify_{other}.json"] == before[f"reports/verify_{other}.json"]
    rows_before = table_lines(before["reports/cells.md"].decode())
    rows_after = table_lines(after["reports/cells.md"].decode())
    assert list(rows_after) == list(CELLS)
    assert all(rows_after[c] == rows_before[c] for c in OTHERS)


def test_spine_of_a_partial_run_stays_in_its_run_folder(partial):
    co, before, first, _ = partial
    assert (co / "reports" / "spine.md").read_bytes() == before["reports/spine.md"]
    folder = re.search(r"run folder (\S+);", first.stdout).group(1)
    spine = (co / folder / "spine.md").read_text()
    assert "| verify |" in spine and CELL in spine


def test_library_wide_stages_cover_every_cell(partial):
    co, _, first, _ = partial
    md = (co / "reports" / "devices.md").read_text()
    for w in ("0.42", "0.65"):
        assert re.search(rf"^\| nfet_01v8 \| {w} \| 0\.15 \| [^|]+ \| [^|]+ \| cell \|", md, re.M), w
    assert "every cell's device instances" in first.stdout
    assert re.search(r"^  path +pass: input rise [-+]\d", first.stdout, re.M)


def test_summary_has_a_verdict_per_stage_the_time_and_the_paths(partial):
    _, _, first, _ = partial
    text = first.stdout[first.stdout.index("== summary"):]
    for stage in STAGE_NAMES:
        assert re.search(rf"^  {stage} +(pass|fail|n/a)", text, re.M), stage
    assert re.search(r"^  verify +pass: worst 0\.\d\d of tolerance \(bw_nor2_1 ", text, re.M)
    assert re.search(r"^  liberty +pass: 8 cells \(1 from this run, 7 kept\) \(bar: ", text, re.M)
    assert re.search(r"^  devices +pass: .*; trajectories within 1 % implied delay error", text, re.M)
    assert f"  {LIB} (unchanged)" in text or f"  {LIB} (updated)" in text
    for path in (f"reports/verify_{CELL}.json", f"runs/sky130A/tt_025C_1v80/{CELL}.verdicts.json", "reports/cells.md",
                 "reports/symmetry_gummel_nfet_01v8.png"):
        assert f"  {path} (" in text, path
    assert re.search(r"^benchwire all: done in (\d+ min )?\d+(\.\d)? s: 12 pass, 1 n/a$", text, re.M)


# ------------------------------------------------------------------ cheaper partial runs of one stage


@pytest.fixture
def checkout(root, tmp_path):
    return committed_checkout(tmp_path / "co", root)


def test_ring_of_one_inverter_keeps_the_other_rings(checkout):
    before = json.loads((checkout / "reports" / "ring.json").read_text())["rings"]
    res = benchwire(checkout, "ring", "--cell", "bw_inv_2")
    assert res.returncode == 0, res.stderr
    after = json.loads((checkout / "reports" / "ring.json").read_text())["rings"]
    assert [(r["cell"], r["stages"]) for r in after] == [(r["cell"], r["stages"]) for r in before]
    keep = [(r["cell"], r["f_ngspice_hz"], r["f_sta_hz"]) for r in before if r["cell"] != "bw_inv_2"]
    assert [(r["cell"], r["f_ngspice_hz"], r["f_sta_hz"]) for r in after if r["cell"] != "bw_inv_2"] == keep
    assert re.search(r"^  ring +pass: 1 ring\(s\), worst [-+]\d+\.\d\d % \(bw_inv_2 x5\)", res.stdout, re.M)


def test_failed_stage_ends_with_a_failed_verdict_and_status(kit, checkout, tmp_path):
    """A violation that is not waived fails drc: the summary says fail, the status is 1."""
    from benchwire.layout.magic import draw_cell

    bad = draw_cell(kit, Path(__file__).parent / "cases" / "layout" / "bad_poly_spacing.tcl", tmp_path / "bad.mag")
    shutil.copyfile(bad, checkout / "cells" / "sky130A" / "bw_inv_1" / "bw_inv_1.mag")
    res = benchwire(checkout, "drc", "--cell", "bw_inv_1")
    assert res.returncode == 1
    assert re.search(r"^  drc +fail: 0 of 1 cell\(s\) clean .*violations in bw_inv_1", res.stdout, re.M)
    assert re.search(r"^benchwire drc: FAILED in ", res.stdout, re.M)
