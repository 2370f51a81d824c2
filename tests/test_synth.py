"""Yosys maps the 4-bit adder onto the committed library with abc -liberty; SAT proves it; OpenSTA times it."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from benchwire.cells import CELLS
from benchwire.errors import CheckError, ToolError
from benchwire.liberty.reader import cell_text
from benchwire.synth import stage as synth_stage
from benchwire.synth.functions import Logic, prove_cell_functions, reference_module
from benchwire.synth.runner import (
    PROOF_OK,
    LibCell,
    library_logic,
    map_design,
    map_script,
    parse_stat_json,
    prove_equivalent,
    run_yosys,
)
from benchwire.synth.timing import time_mapped

CASES = Path(__file__).parent / "cases" / "synth"
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"
SIX = ("bw_inv_1", "bw_inv_2", "bw_inv_4", "bw_nand2_1", "bw_nor2_1", "bw_buf_1")
#: The declared logic of the six cells the committed library holds.
SIX_LOGIC = synth_stage.expected_logic({c: CELLS[c] for c in SIX})


@pytest.fixture(scope="session")
def liberty(root) -> Path:
    return root / "liberty" / LIB_NAME


@pytest.fixture(scope="module")
def mapped(tmp_path_factory, liberty):
    """The adder mapped onto the committed library (once for the module)."""
    work = tmp_path_factory.mktemp("adder4")
    with synth_stage.design_file() as design:
        return map_design(liberty, design, synth_stage.TOP, work)


def without_cell(text: str, cell: str) -> str:
    """Liberty text with the ``cell (<cell>) { ... }`` group removed."""
    m = re.search(r"^\s*cell\s*\(\s*" + re.escape(cell) + r"\s*\)\s*\{", text, re.M)
    depth, j = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        j += 1
    return text[: m.start()] + text[j:]


# ---------------------------------------------------------------- pure


def test_parse_stat_json():
    text = '{"design": {"num_cells": 2, "num_cells_by_type": {"bw_inv_1": 2}}}'
    assert parse_stat_json(text) == {"bw_inv_1": 2}
    with pytest.raises(ToolError, match="s.json"):
        parse_stat_json("{}", source="s.json")


def test_cell_kinds_from_functions():
    assert LibCell("b", ("A",), "X", "A").kind == "buffer"
    assert LibCell("i", ("A",), "Y", "(!A)").kind == "inverter"
    assert LibCell("n", ("A", "B"), "Y", "!(A&B)").kind == "nand2"
    assert LibCell("o", ("A", "B"), "Y", "!(A|B)").kind == "nor2"
    assert LibCell("a", ("A", "B"), "Y", "(A&B)").kind == "other"
    assert LibCell("b", ("A",), "X", "A").is_buffer
    assert not LibCell("i", ("A",), "Y", "(!A)").is_buffer


def test_reference_module_text():
    text = reference_module("ref_bw_nor2_1", ("A", "B"), "Y", "!(A|B)")
    assert "module ref_bw_nor2_1 (A, B, Y);" in text
    assert "assign Y = ~(A | B);" in text


def test_expected_logic_is_the_declared_cells():
    exp = synth_stage.expected_logic()
    assert tuple(exp) == tuple(CELLS) == SIX + ("bw_mux2_1", "bw_ebufn_1")
    assert exp["bw_buf_1"] == Logic(("A",), "X", "A")
    assert exp["bw_nand2_1"] == Logic(("A", "B"), "Y", "!(A&B)", None)
    assert exp["bw_mux2_1"] == Logic(("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)")
    assert exp["bw_ebufn_1"] == Logic(("A", "TE_B"), "Z", "A", "TE_B")


def test_yosys_error_raises_naming_script(tmp_path):
    script = f'read_verilog "{CASES / "syntax_error.v"}"\n'
    with pytest.raises(ToolError, match=r"bad\.ys.*ERROR"):
        run_yosys(script, tmp_path, name="bad")


# ---------------------------------------------------------------- the committed library


def test_library_has_the_six_cells_with_a_buffer(liberty):
    logic = library_logic(liberty)
    assert set(SIX) <= set(logic)
    kinds = {name: logic[name].kind for name in SIX}
    assert kinds == {"bw_inv_1": "inverter", "bw_inv_2": "inverter", "bw_inv_4": "inverter",
                     "bw_nand2_1": "nand2", "bw_nor2_1": "nor2", "bw_buf_1": "buffer"}


def test_yosys_reads_every_cell_as_its_declared_function(tmp_path, liberty):
    assert prove_cell_functions(liberty, SIX_LOGIC, tmp_path) == list(SIX)


def test_swapped_function_is_caught(tmp_path, liberty):
    """NAND2 and NOR2 functions swapped in a copy of the library: the proof names NAND2."""
    text = liberty.read_text()
    nand = cell_text(liberty, "bw_nand2_1")
    bad = tmp_path / "swapped.lib"
    bad.write_text(text.replace(nand, nand.replace('function : "!(A&B)"', 'function : "!(A|B)"')))
    with pytest.raises(CheckError, match=r"bw_nand2_1 function '!\(A\|B\)' against '!\(A&B\)'"):
        prove_cell_functions(bad, SIX_LOGIC, tmp_path)


def test_adder_maps_to_library_cells_only(mapped, liberty):
    logic = library_logic(liberty)
    assert mapped.cells and set(mapped.cells) <= set(logic)
    kinds = {logic[c].kind for c in mapped.cells}
    assert "inverter" in kinds
    assert kinds & {"nand2", "nor2"}
    text = mapped.netlist.read_text()
    assert "$_" not in text and "\\$" not in text
    found = re.findall(r"^\s*(bw_\w+)\s+\S+\s*\(", text, re.M)
    assert {c: found.count(c) for c in set(found)} == mapped.cells
    log = mapped.log.read_text()
    assert "Found and reported 0 problems" in log  # check -assert after abc
    script = mapped.log.with_suffix(".ys").read_text().splitlines()
    assert [ln for ln in script if ln.startswith("abc ")] == [f"abc -liberty \"{liberty.resolve()}\""]
    assert not [ln for ln in script if ln.startswith("techmap")]


def test_mapped_adder_is_equivalent_to_rtl(tmp_path, mapped, liberty):
    with synth_stage.design_file() as design:
        prove_equivalent(liberty, design, synth_stage.TOP, mapped.netlist, tmp_path)
    assert PROOF_OK in (tmp_path / "equiv_adder4.log").read_text()


def test_wrong_mapping_is_caught(tmp_path, mapped, liberty):
    """One NAND2 replaced by a NOR2 in the mapped netlist: SAT finds a counterexample."""
    text = mapped.netlist.read_text()
    gate = "bw_nand2_1" if "bw_nand2_1" in text else "bw_nor2_1"
    other = {"bw_nand2_1": "bw_nor2_1", "bw_nor2_1": "bw_nand2_1"}[gate]
    bad = tmp_path / "adder4_bad.v"
    bad.write_text(text.replace(f"  {gate} ", f"  {other} ", 1))
    with synth_stage.design_file() as design:
        with pytest.raises(CheckError, match=r"adder4_bad\.v.*not equivalent"):
            prove_equivalent(liberty, design, synth_stage.TOP, bad, tmp_path)


def test_library_without_buffer_fails_in_abc(tmp_path, liberty):
    """What a new user finds: abc -liberty on a library with no buffer stops with 'ABC failed'."""
    nobuf = tmp_path / "nobuf.lib"
    nobuf.write_text(without_cell(liberty.read_text(), "bw_buf_1"))
    assert "bw_buf_1" not in library_logic(nobuf) and "bw_inv_1" in library_logic(nobuf)
    with synth_stage.design_file() as design:
        script = map_script(nobuf, design, "adder4", tmp_path / "x.v", tmp_path / "x.json")
        with pytest.raises(ToolError, match=r"ABC failed"):
            run_yosys(script, tmp_path, name="plain_abc")
        with pytest.raises(ToolError, match=r"nobuf\.lib: the library has no buffer cell"):
            map_design(nobuf, design, "adder4", tmp_path)


def test_full_library_maps_with_plain_abc(tmp_path, liberty):
    """The same plain script on the full library: no error, only library cells written."""
    with synth_stage.design_file() as design:
        run_yosys(map_script(liberty, design, "adder4", tmp_path / "x.v", tmp_path / "x.json"), tmp_path, "plain")
    counts = parse_stat_json((tmp_path / "x.json").read_text())
    assert counts and all(c.startswith("bw_") for c in counts)


def test_sta_times_mapped_adder(tmp_path, mapped, liberty):
    p = time_mapped(liberty, mapped.netlist, "adder4", "cin", "cout", 50e-12, 10e-15, tmp_path)
    assert p.startpoint == "cin" and p.endpoint == "cout"
    cells = [pt for pt in p.points if "/" in pt.pin]
    assert len(cells) >= 4  # the carry passes every bit
    assert 20e-12 < p.arrival < 2e-9
    assert cells[-1].cap == pytest.approx(10e-15, rel=1e-3)  # the last driver sees the set_load
    assert "Warning" not in (tmp_path / "time_adder4.log").read_text()


def test_sta_rejects_non_identifier_port(tmp_path, mapped, liberty):
    with pytest.raises(ToolError, match="not a plain port"):
        time_mapped(liberty, mapped.netlist, "adder4", "a[0]", "cout", 50e-12, 10e-15, tmp_path)


def test_synth_stage_main(tmp_path, root, make_run, capsys):
    for name in ("liberty", "cells"):
        os.symlink(root / name, tmp_path / name)
    assert synth_stage.main(run := make_run(tmp_path, cells=SIX)) == 0
    assert (run.folder / "synth" / "adder4_mapped.v").is_file()
    out = capsys.readouterr().out
    assert "reads 6 cells" in out and "proved equal to the RTL" in out
    assert re.search(r"cin -> cout: \d+\.\d ps through \d+ cells", out)


def test_the_committed_design_is_the_one_the_stage_maps():
    """tests/cases/synth/adder4.v is the packaged design itself (one file, linked), not a copy."""
    with synth_stage.design_file() as design:
        assert (CASES / "adder4.v").resolve() == Path(design).resolve()
