"""OpenSTA: strict runner, report parsers, Liberty + ring + SDF round trip, golden cases."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from benchwire.cells import BW_INV_1
from benchwire.errors import CheckError, ToolError
from benchwire.sta import stage as sta_stage
from benchwire.sta.netlist import ring_closed_verilog, ring_open_verilog
from benchwire.sta.reports import parse_annotated_delay, parse_paths, parse_sdf_iopaths
from benchwire.sta.runner import failure_lines, render, run_sta, tcl_path, template_text
from benchwire.sta.sdf import ring_sdf_roundtrip

CASES = Path(__file__).parent / "cases" / "sta"
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def liberty(root) -> Path:
    return root / "liberty" / LIB_NAME


@pytest.fixture
def run_root(tmp_path, root) -> Path:
    """A scratch checkout: the committed liberty/ and cells/ linked, build/ and reports/ local."""
    for name in ("liberty", "cells"):
        os.symlink(root / name, tmp_path / name)
    return tmp_path


# ---------------------------------------------------------------- pure parts


def test_failure_lines_catch_warning_and_error():
    text = "ok\nWarning 1259: x.lib line 3, row\nfine\nError: cannot read file y.\n"
    assert failure_lines(text) == ["Warning 1259: x.lib line 3, row", "Error: cannot read file y."]


def test_render_names_missing_placeholder():
    with pytest.raises(ToolError, match="ring_path.tcl.*'digits'"):
        render(template_text("ring_path.tcl"), "ring_path.tcl", liberty="l", verilog="v", top="t",
               rise_slew_ns=1, fall_slew_ns=1)


def test_tcl_path_braces_and_refuses_braces():
    assert tcl_path("/a b/c.lib") == "{/a b/c.lib}"
    with pytest.raises(ToolError):
        tcl_path("/a{b")


_REPORT = """Startpoint: ring_in (input port)
Endpoint: ring_out (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.002000    0.040000    0.000000    0.000000 ^ ring_in (in)
               0.040000    0.000000    0.000000 ^ x0/A (bw_inv_1)
   0.002500    0.018000    0.030500    0.030500 v x0/Y (bw_inv_1)
               0.018000    0.000000    0.030500 v ring_out (out)
                                       0.030500   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""


def test_parse_paths_columns_and_units():
    (path,) = parse_paths(_REPORT)
    assert (path.startpoint, path.endpoint) == ("ring_in", "ring_out")
    y = path.point("x0/Y")
    assert y.edge == "fall"
    assert y.delay == pytest.approx(30.5e-12)
    assert y.slew == pytest.approx(18e-12)
    assert y.cap == pytest.approx(2.5e-15)
    assert path.point("x0/A").cap is None and path.point("x0/A").slew == pytest.approx(40e-12)
    assert path.point("input").slew is None
    assert path.arrival == pytest.approx(30.5e-12)


def test_parse_paths_malformed_raises():
    with pytest.raises(ToolError, match="malformed"):
        parse_paths("Startpoint: a (input port)\nEndpoint: b\n", source="x.log")


def test_parse_sdf_iopaths_units_and_edges():
    sdf = '(DELAYFILE (TIMESCALE 1ns) (CELL (CELLTYPE "c") (INSTANCE x1) (DELAY (ABSOLUTE ' \
          "(IOPATH A Y (0.0300::0.0300) (0.0200::0.0200))))))"
    assert parse_sdf_iopaths(sdf) == {("x1", "A", "Y"): pytest.approx((30e-12, 20e-12))}
    with pytest.raises(ToolError, match="TIMESCALE"):
        parse_sdf_iopaths("(DELAYFILE)", source="f.sdf")


def test_netlists_match_committed_cases():
    assert (CASES / "ring5.v").read_text() == ring_closed_verilog("bw_inv_1", 5)
    assert (CASES / "ring5_open.v").read_text() == ring_open_verilog("bw_inv_1", 5)
    with pytest.raises(ValueError, match="odd"):
        ring_open_verilog("bw_inv_1", 4)


# ---------------------------------------------------------------- OpenSTA runs


def test_tcl_error_raises_naming_script(tmp_path):
    with pytest.raises(ToolError, match=r"broken\.tcl.*invalid command name"):
        run_sta("puts hello\nno_such_command 1\n", tmp_path, name="broken")


def test_bad_table_liberty_warns_and_raises(tmp_path):
    script = render(template_text("read_liberty.tcl"), liberty=tcl_path(CASES / "bad_table.lib"))
    with pytest.raises(ToolError, match=r"read_liberty\.tcl.*Warning.*row has 1 columns but axis has 2"):
        run_sta(script, tmp_path, name="read_liberty")


def test_corrupted_committed_liberty_raises(tmp_path, liberty):
    text = liberty.read_text()
    m = re.search(r'(cell_rise\s*\([^)]*\)\s*\{.*?values\s*\(\s*"[^"]*?),\s*[-+0-9.eE]+"', text, re.S)
    assert m, f"{liberty}: no cell_rise table"
    bad = tmp_path / "short_row.lib"
    bad.write_text(text[: m.start()] + m.group(1) + '"' + text[m.end():])
    with pytest.raises(ToolError, match="Warning"):
        sta_stage.read_liberty(bad, tmp_path)


def test_committed_liberty_reads_clean(tmp_path, liberty):
    assert sta_stage.read_liberty(liberty, tmp_path) == "benchwire_sky130A_tt_025C_1v80"


def test_closed_ring_loop_warns(tmp_path, liberty):
    script = (
        f"read_liberty {tcl_path(liberty)}\nread_verilog {tcl_path(CASES / 'ring5.v')}\n"
        "link_design ring5\ncheck_setup -loops\n"
    )
    with pytest.raises(ToolError, match="combinational loop"):
        run_sta(script, tmp_path, name="closed_ring")


def test_sdf_roundtrip_opened_ring(tmp_path, liberty):
    chk = ring_sdf_roundtrip(liberty, BW_INV_1, tmp_path, 5, 30e-12, 20e-12)
    assert chk.annotated["total"][2] == 0 and chk.annotated["total"][0] == 13
    stages = {k: v for k, v in chk.iopaths.items() if k[0].startswith("x") and k[0] != "xload"}
    assert len(stages) == 5
    assert all(1e-13 < d < 1e-9 for pair in stages.values() for d in pair)


@pytest.mark.parametrize("case", sorted(p.stem for p in CASES.glob("*.tcl")))
def test_golden_case(case, tmp_path, liberty):
    """OpenSTA-style regression: run cases/sta/<case>.tcl, compare stdout with <case>.ok."""
    head = f"set liberty {tcl_path(liberty)}\nset case_dir {tcl_path(CASES)}\n"
    res = run_sta(head + (CASES / f"{case}.tcl").read_text(), tmp_path, name=case)
    assert res.stdout == (CASES / f"{case}.ok").read_text()


def test_sta_stage_main(run_root, make_run):
    assert sta_stage.main(run := make_run(run_root)) == 0
    sdf = run.folder / "sta" / "bw_inv_1_x5" / "ring5_open.sdf"
    assert len(parse_sdf_iopaths(sdf.read_text(), str(sdf))) == 6


def test_annotated_delay_parser_counts():
    text = (CASES / "ring5_open_sdf.ok").read_text()
    rows = parse_annotated_delay(text)
    assert rows["cell arcs"] == (6, 6, 0)
    assert rows["total"] == (13, 13, 0)
    with pytest.raises(ToolError):
        parse_annotated_delay("nothing")


def test_sdf_check_catches_zero_delay(tmp_path, liberty, monkeypatch):
    """A zero stage delay in the SDF (what a loop cut writes) is a CheckError, not accepted."""
    import benchwire.sta.sdf as sdf_mod

    real = sdf_mod.parse_sdf_iopaths

    def zero_x0(text, source="sdf"):
        out = real(text, source)
        out[("x0", "A", "Y")] = (0.0, 0.0)
        return out

    monkeypatch.setattr(sdf_mod, "parse_sdf_iopaths", zero_x0)
    with pytest.raises(CheckError, match="x0 is"):
        ring_sdf_roundtrip(liberty, BW_INV_1, tmp_path)
