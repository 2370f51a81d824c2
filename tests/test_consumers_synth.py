"""Yosys on cell set II, with the sample library (tests/cases/consumers/sample.lib): the three-state
buffer and the multiplexer read as their declared logic, and a tri-state bus with a 2:1 multiplexer
mapped (tribuf, techmap onto bw_ebufn_1, abc -liberty) and proved equal to its RTL."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from benchwire.cells import CELLS
from benchwire.errors import CheckError, ToolError
from benchwire.liberty.reader import cell_text
from benchwire.synth import stage as synth_stage
from benchwire.synth.functions import Logic, proofs, prove_cell_functions
from benchwire.synth.runner import LibCell, library_logic, map_design, map_script, run_yosys
from benchwire.synth.tristate import (TRISTATE_TOP, bus_problems, map_tristate_design, prove_tristate_equivalent,
                                      tristate_buffer, tristate_design)
from test_consumers_sta import LIB_NAME, SAMPLE
from test_synth import without_cell

#: The cells of the sample library, in library order.
FIVE = ("bw_inv_1", "bw_nand2_1", "bw_buf_1", "bw_mux2_1", "bw_ebufn_1")
EBUFN = "bw_ebufn_1"
_REPORT = """
10. Executing CHECK pass (checking for obvious problems).
Checking module tribus...
Warning: multiple conflicting drivers for tribus.\\bus:
    port Z[0] of cell _5_ (bw_ebufn_1)
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$76 (bw_ebufn_1)
Found and reported 1 problems.
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The tri-state design mapped onto the sample (once for the module)."""
    work = tmp_path_factory.mktemp("tribus")
    with tristate_design() as design:
        return map_tristate_design(SAMPLE, design, TRISTATE_TOP, work)


def instances(netlist: str) -> list[tuple[str, dict[str, str]]]:
    """(cell type, pin -> net) of every instance of a netlist written by yosys."""
    out = []
    for m in re.finditer(r"^\s*(bw_\w+)\s+\S+\s*\((.*?)\);", netlist, re.M | re.S):
        out.append((m.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(2)))))
    return out


# ---------------------------------------------------------------- pure


def test_bus_problems_reads_the_tristate_buses():
    outs = {EBUFN: "Z"}
    assert bus_problems(_REPORT, outs) == {
        "bus": [("_5_", EBUFN), ("$auto$simplemap.cc:331:simplemap_tribuf$76", EBUFN)]}
    assert bus_problems("Checking module t...\nFound and reported 0 problems.\n", outs) == {}


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.replace("(bw_ebufn_1)\n    port", "(bw_buf_1)\n    port"), r"driver _5_ \(bw_buf_1\) port Z"),
    (lambda r: r.replace("port Z[0] of cell _5_", "port Y[0] of cell _5_"), r"driver _5_ \(bw_ebufn_1\) port Y"),
    (lambda r: r.replace("Found and reported 1", "Found and reported 2"), "2 problems, of which 1 tri-state"),
    (lambda r: r.replace("Found", "Warning: found logic loop in module tribus:\nFound"), "logic loop"),
    (lambda r: r.replace("Found and reported 1 problems.", ""), "not a yosys check report"),
])
def test_bus_problems_refuses_anything_else(edit, message):
    with pytest.raises(CheckError, match=rf"c\.txt: .*{message}"):
        bus_problems(edit(_REPORT), {EBUFN: "Z"}, "c.txt")


def test_tristate_buffer_is_found_by_its_logic():
    lib = {"b": LibCell("b", ("A",), "X", "A"), "e": LibCell("e", ("A", "TE_B"), "Z", "A", "TE_B")}
    assert tristate_buffer(lib)[1:] == ("A", "TE_B")
    assert tristate_buffer(lib)[0].name == "e"
    # an active-high enable, an inverting one, and none at all are not the techmap's cell
    for other in (LibCell("e", ("A", "EN"), "Z", "A", "!EN"), LibCell("e", ("A", "TE_B"), "Z", "!A", "TE_B")):
        with pytest.raises(ToolError, match="no three-state buffer"):
            tristate_buffer({"b": lib["b"], "e": other})


def test_expected_logic_and_proofs_of_a_three_state_cell():
    exp = synth_stage.expected_logic({c: CELLS[c] for c in FIVE})
    assert exp[EBUFN] == Logic(("A", "TE_B"), "Z", "A", "TE_B")
    assert proofs({EBUFN: exp[EBUFN], "bw_buf_1": exp["bw_buf_1"]}) == [
        (EBUFN, "function", f"ref_{EBUFN}", f"bw_data_{EBUFN}"),
        (EBUFN, "three_state", f"ref_enable_{EBUFN}", f"bw_enable_{EBUFN}"),
        ("bw_buf_1", "function", "ref_bw_buf_1", "bw_buf_1")]


# ---------------------------------------------------------------- yosys reads the sample's cells


def test_library_logic_reads_three_state():
    logic = library_logic(SAMPLE)
    assert set(logic) == set(FIVE)
    assert logic[EBUFN].three_state == "TE_B" and logic[EBUFN].kind == "three_state"
    assert not logic[EBUFN].is_buffer and logic["bw_buf_1"].is_buffer
    assert logic["bw_mux2_1"].three_state is None


def test_yosys_reads_the_sample_as_declared(tmp_path):
    exp = synth_stage.expected_logic({c: CELLS[c] for c in FIVE})
    assert prove_cell_functions(SAMPLE, exp, tmp_path) == list(FIVE)
    log = (tmp_path / "cell_functions.log").read_text()
    assert log.count("SAT proof finished - no model found: SUCCESS!") == 6  # the ebufn twice: data, enable


@pytest.mark.parametrize("old, new, message", [
    ('three_state : "TE_B";', 'three_state : "!TE_B";', r"three_state '!TE_B' against 'TE_B': not equivalent"),
    ('function : "A";', 'function : "!A";', r"function '!A' against 'A': not equivalent"),
    ('      three_state : "TE_B";\n', "", r"output Z three_state None against 'TE_B'"),
])
def test_wrong_three_state_logic_is_caught(tmp_path, old, new, message):
    """The ebufn's three_state or function changed in a copy of the sample: the proof names which."""
    cell = cell_text(SAMPLE, EBUFN)
    assert old in cell
    bad = tmp_path / "bad.lib"
    bad.write_text(SAMPLE.read_text().replace(cell, cell.replace(old, new)))
    with pytest.raises(CheckError, match=rf"bad\.lib: cell {EBUFN} {message}"):
        prove_cell_functions(bad, synth_stage.expected_logic({EBUFN: CELLS[EBUFN]}), tmp_path)


# ---------------------------------------------------------------- the tri-state design


def test_tristate_design_maps_onto_the_library(mapped):
    """Two bw_ebufn_1 drive the bus, each enabled through an inverter from its enable port; abc maps
    the 2:1 multiplexer onto bw_mux2_1 (with the sample's placeholder area of 8 sites)."""
    assert mapped.cells == {EBUFN: 2, "bw_inv_1": 2, "bw_mux2_1": 1}
    assert {net: sorted(k for _, k in d) for net, d in mapped.buses.items()} == {"bus": [EBUFN, EBUFN]}
    inst = instances(mapped.netlist.read_text())
    inverters = {p["Y"]: p["A"] for k, p in inst if k == "bw_inv_1"}
    drivers = sorted((p["A"], inverters[p["TE_B"]]) for k, p in inst if k == EBUFN and p["Z"] == "bus")
    assert drivers == [("a", "en_a"), ("b", "en_b")]
    assert [p for k, p in inst if k == "bw_mux2_1"] == [{"A0": "d0", "A1": "d1", "S": "s", "X": "y"}]
    # what yosys 0.69 says while it maps a tri-state bus, written down, none an error
    assert "tribus.v: Warning: Yosys has only limited support for tri-state logic at the moment." in mapped.warnings
    assert "Warning: multiple conflicting drivers for tribus.\\bus:" in mapped.warnings


def test_mapped_tristate_design_equals_its_rtl(tmp_path, mapped):
    with tristate_design() as design:
        prove_tristate_equivalent(SAMPLE, design, TRISTATE_TOP, mapped.netlist, tmp_path)
    log = (tmp_path / f"equiv_{TRISTATE_TOP}.log").read_text()
    assert log.count("SAT proof finished - no model found: SUCCESS!") == 2


def _rewired(netlist: str, kind: str) -> str:
    inst = instances(netlist)
    if kind == "enables exchanged":  # each driver enabled by the other's enable
        a, b = (p["TE_B"] for k, p in inst if k == EBUFN)
        return netlist.replace(f".TE_B({a})", ".TE_B(@)").replace(f".TE_B({b})", f".TE_B({a})").replace(".TE_B(@)",
                                                                                                      f".TE_B({b})")
    if kind == "enable not inverted":  # one enable inverter a buffer: that driver drives while its port is 0
        m = re.search(r"bw_inv_1 (\S+) \(\s*\.A\((\w+)\),\s*\.Y\((\w+)\)", netlist)
        return netlist.replace(m.group(0), f"bw_buf_1 {m.group(1)} (\n    .A({m.group(2)}),\n    .X({m.group(3)})")
    if kind == "mux inputs exchanged":
        return netlist.replace(".A0(d0)", ".A0(@)").replace(".A1(d1)", ".A1(d0)").replace(".A0(@)", ".A0(d1)")
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["enables exchanged", "enable not inverted", "mux inputs exchanged"])
def test_wrong_tristate_mapping_is_caught(tmp_path, mapped, kind):
    bad = tmp_path / "tribus_bad.v"
    bad.write_text(_rewired(mapped.netlist.read_text(), kind))
    assert bad.read_text() != mapped.netlist.read_text()
    with tristate_design() as design:
        with pytest.raises(CheckError, match=r"tribus_bad\.v against .*tribus\.v \(undriven 0\): not equivalent"):
            prove_tristate_equivalent(SAMPLE, design, TRISTATE_TOP, bad, tmp_path)


def test_library_without_the_tristate_buffer(tmp_path):
    lib = tmp_path / "no_ebufn.lib"
    lib.write_text(without_cell(SAMPLE.read_text(), EBUFN))
    with tristate_design() as design:
        with pytest.raises(ToolError, match=r"no_ebufn\.lib: the library has no three-state buffer"):
            map_tristate_design(lib, design, TRISTATE_TOP, tmp_path)


def test_three_state_cell_is_no_buffer_for_abc(tmp_path):
    """The sample without bw_buf_1: ABC does not take bw_ebufn_1 (function "A") for a buffer and fails;
    benchwire says why first."""
    lib = tmp_path / "nobuf.lib"
    lib.write_text(without_cell(SAMPLE.read_text(), "bw_buf_1"))
    assert not any(c.is_buffer for c in library_logic(lib).values())
    with synth_stage.design_file() as design:
        with pytest.raises(ToolError, match="ABC failed"):
            run_yosys(map_script(lib, design, "adder4", tmp_path / "x.v", tmp_path / "x.json"), tmp_path, "plain")
        with pytest.raises(ToolError, match=r"nobuf\.lib: the library has no buffer cell"):
            map_design(lib, design, "adder4", tmp_path)


# ---------------------------------------------------------------- the stage


def _checkout(tmp_path: Path, root: Path, lib: Path) -> Path:
    (tmp_path / "liberty").mkdir(parents=True)
    shutil.copyfile(lib, tmp_path / "liberty" / LIB_NAME)
    (tmp_path / "cells").symlink_to(root / "cells")
    return tmp_path


def test_synth_stage_names_an_absent_ebufn(tmp_path, root, make_run, capsys):
    cells = ("bw_inv_1", "bw_inv_2", "bw_inv_4", "bw_nand2_1", "bw_nor2_1", "bw_buf_1", EBUFN)
    lib = tmp_path / "without.lib"
    lib.write_text(without_cell((root / "liberty" / LIB_NAME).read_text(), EBUFN))
    run = make_run(_checkout(tmp_path / "co", root, lib), cells=cells)
    assert synth_stage.main(run) == 0
    out = capsys.readouterr().out
    assert f"synth: tribus.v skipped: {EBUFN} not in {LIB_NAME}; no tri-state bus mapped" in out


def test_synth_stage_maps_the_tristate_bus(tmp_path, root, make_run, capsys):
    run = make_run(_checkout(tmp_path, root, SAMPLE), cells=FIVE)
    assert synth_stage.main(run) == 0
    out = capsys.readouterr().out
    assert "reads 5 cells" in out
    assert re.search(r"synth: tribus\.v mapped .* proved equal to the RTL .*net bus driven by 2 bw_ebufn_1; "
                     r"the 2:1 multiplexer mapped by abc onto bw_mux2_1", out)
