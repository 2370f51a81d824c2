"""Yosys: map small designs onto the committed one-inverter library."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from benchwire.cells import BW_INV_1
from benchwire.errors import CheckError, ToolError
from benchwire.synth import stage as synth_stage
from benchwire.synth.runner import abc_liberty, map_design, parse_stat_json, run_yosys

CASES = Path(__file__).parent / "cases" / "synth"
#: The design the synth stage maps, used as packaged.
DESIGN = Path(synth_stage.__file__).parent / "templates" / synth_stage.DESIGN
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def liberty(root) -> Path:
    return root / "liberty" / LIB_NAME


def test_parse_stat_json():
    text = '{"design": {"num_cells": 2, "num_cells_by_type": {"bw_inv_1": 2}}}'
    assert parse_stat_json(text) == {"bw_inv_1": 2}
    with pytest.raises(ToolError, match="s.json"):
        parse_stat_json("{}", source="s.json")


def test_map_inverter_design(tmp_path, liberty):
    m = map_design(liberty, DESIGN, "inv_logic", BW_INV_1, tmp_path)
    assert m.cells == {"bw_inv_1": 3}
    text = m.netlist.read_text()
    assert len(re.findall(r"^\s*bw_inv_1\s", text, re.M)) == 3
    assert "$_NOT_" not in text


def test_design_needing_and_is_refused(tmp_path, liberty):
    with pytest.raises(CheckError, match=r"needs_and\.v.*\$_AND_"):
        map_design(liberty, CASES / "needs_and.v", "needs_and", BW_INV_1, tmp_path)


def test_abc_liberty_refuses_one_cell_library(tmp_path, liberty):
    """The standard `abc -liberty` flow stops on a library with one cell class (why techmap is used)."""
    with pytest.raises(ToolError, match="ABC script did not complete"):
        abc_liberty(liberty, DESIGN, "inv_logic", tmp_path)
    log = (tmp_path / "abc_inv_logic.log").read_text()
    assert "Library with only 1 cell classes cannot be used" in log


def test_yosys_error_raises_naming_script(tmp_path):
    script = f'read_verilog "{CASES / "syntax_error.v"}"\n'
    with pytest.raises(ToolError, match=r"bad\.ys.*ERROR"):
        run_yosys(script, tmp_path, name="bad")


def test_synth_stage_main(tmp_path, root, make_run):
    for name in ("liberty", "cells"):
        os.symlink(root / name, tmp_path / name)
    assert synth_stage.main(run := make_run(tmp_path)) == 0
    assert (run.folder / "synth" / "inv_logic_mapped.v").is_file()
