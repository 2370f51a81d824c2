"""LVS of every cell with netgen, the report parser, and planted schematic faults."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from benchwire.cells import CELLS
from benchwire.errors import ToolError
from benchwire.lvs import stage
from benchwire.lvs.netgen import parse_netgen_report, run_lvs

CELL = "bw_inv_1"
CASES = Path(__file__).parent / "cases" / "lvs"


def cell_folder(root: Path, name: str = CELL) -> Path:
    return root / "cells" / "sky130A" / name


def report(name: str):
    return parse_netgen_report((CASES / f"report_{name}.txt").read_text())


def test_parse_clean_unique_match():
    r = report("match")
    assert r.ok and r.unique and r.reasons() == []


def test_parse_property_error_beside_unique_match():
    r = report("property_error")
    assert r.unique and not r.ok
    assert any("w circuit1: 0.65" in p for p in r.property_errors)


def test_parse_property_flag_without_detail():
    r = report("property_flag_only")
    assert not r.ok and r.property_errors == ("Property errors were found.",)


def test_parse_pin_mismatch_beside_unique_match():
    r = report("pin_error")
    assert r.unique and not r.ok
    assert any("VNW" in p for p in r.pin_errors)


def test_parse_device_mismatch():
    r = report("mismatch")
    assert not r.ok and not r.unique
    assert any("no matching element" in m for m in r.mismatches)


def test_parse_non_unique_match_fails():
    r = report("nonunique")
    assert not r.ok and r.final == "Circuits match correctly."


def test_parse_unfinished_report_raises():
    with pytest.raises(ToolError, match="Final result"):
        report("unfinished")


@pytest.mark.parametrize("name", list(CELLS))
def test_committed_cell_matches(kit, root, name):
    folder = cell_folder(root, name)
    r = run_lvs(kit, folder / f"{name}.spice", folder / f"{name}.sch.spice", name)
    assert r.ok, r.reasons()
    assert r.final == "Circuits match uniquely."
    assert r.property_errors == () and r.pin_errors == () and r.mismatches == ()


def test_wrong_width_fails(kit, root):
    r = run_lvs(kit, cell_folder(root) / f"{CELL}.spice", CASES / "wrong_w.sch.spice", CELL)
    assert not r.ok
    assert any("0.65" in p and "0.55" in p for p in r.property_errors), r.reasons()


def test_buffer_stage_sizes_swapped_fails(kit, root):
    r = run_lvs(kit, cell_folder(root, "bw_buf_1") / "bw_buf_1.spice", CASES / "bw_buf_1_swapped_stages.sch.spice",
                "bw_buf_1")
    assert not r.ok
    assert any("0.42" in p and "0.65" in p for p in r.property_errors), r.reasons()


def test_missing_device_fails(kit, root):
    r = run_lvs(kit, cell_folder(root) / f"{CELL}.spice", CASES / "missing_device.sch.spice", CELL)
    assert not r.ok and not r.unique
    assert r.mismatches, r.reasons()


def test_missing_pin_fails(kit, root):
    r = run_lvs(kit, cell_folder(root) / f"{CELL}.spice", CASES / "missing_pin.sch.spice", CELL)
    assert not r.ok
    assert r.pin_errors, r.reasons()


def test_stage_passes_on_committed_cell(kit, root, capsys, make_run):
    assert stage.main(make_run(root, (CELL,))) == 0
    assert "match uniquely" in capsys.readouterr().out


def test_stage_fails_on_wrong_schematic(kit, root, tmp_path, capsys, make_run):
    dst = cell_folder(tmp_path)
    dst.mkdir(parents=True)
    shutil.copyfile(cell_folder(root) / f"{CELL}.spice", dst / f"{CELL}.spice")
    shutil.copyfile(cell_folder(root) / f"{CELL}.rc.spice", dst / f"{CELL}.rc.spice")
    shutil.copyfile(cell_folder(root) / f"{CELL}.mag", dst / f"{CELL}.mag")  # extracted afresh by the RC check
    shutil.copyfile(CASES / "wrong_w.sch.spice", dst / f"{CELL}.sch.spice")
    assert stage.main(make_run(tmp_path, (CELL,))) == 1
    assert "property error" in capsys.readouterr().out


def test_missing_netlist_raises_naming_it(kit, tmp_path):
    with pytest.raises(ToolError, match="absent.spice"):
        run_lvs(kit, tmp_path / "absent.spice", CASES / "wrong_w.sch.spice", CELL)
