"""OpenSTA on cell set II: the sample library (tests/cases/consumers/sample.lib, written by
make_sample.py beside it) read, and report_dcalc of bw_ebufn_1's three arc kinds and bw_mux2_1's
select groups checked against the Liberty's own tables (edge by edge, so a rise/fall swap shows)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

import faults
from conftest import run_to_end
from benchwire.cells import CELLS
from benchwire.errors import CheckError, ToolError
from benchwire.sta import stage as sta_stage
from benchwire.sta.runner import failure_lines, render, tcl_path, template_text
from benchwire.sta.tristate import (DCALC_LOAD, DCALC_TRANSITION, DRIVER, MUX, DcalcArc, check_dcalc, expected_edges,
                                    missing_edges, parse_dcalc, rounding_bound, run_dcalc, tristate_report,
                                    tristate_verilog)

CASES = Path(__file__).parent / "cases" / "consumers"
SAMPLE = CASES / "sample.lib"
#: What OpenSTA printed on the sample (make_sample.py --dcalc-only), warnings and all.
RECORD = CASES / "sample_dcalc.txt"
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"
#: Why the tests that need a clean read of the sample fail, for now: the writer gives the
#: three_state_disable group no transition tables, and OpenSTA 3.1 warns on that (LibertyReader
#: warning 1210 for every three_state_* group without rise_transition / fall_transition).


def _end(text: str, brace: int) -> int:
    depth = 0
    for i in range(brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
    raise ValueError("unbalanced braces")


def disable_group(text: str) -> tuple[int, int]:
    """(start, end) of bw_ebufn_1's three_state_disable timing group in Liberty ``text``."""
    at = text.index("timing_type : three_state_disable;")
    start = text.rindex("timing () {", 0, at)
    return text.rindex("\n", 0, start) + 1, _end(text, text.index("{", start)) + 1


def without_disable(tmp_path: Path) -> Path:
    """A copy of the sample without bw_ebufn_1's disable group (a test's patch: OpenSTA reads it clean)."""
    text = SAMPLE.read_text()
    a, b = disable_group(text)
    out = tmp_path / "no_disable.lib"
    out.write_text(text[:a] + text[b:])
    return out


def sta_failure_lines(lib: Path, workdir: Path) -> list[str]:
    """OpenSTA (``sta -exit``) reads ``lib``: every Warning/Error line it prints (not raised: recorded)."""
    script = workdir / "read.tcl"
    script.write_text(render(template_text("read_liberty.tcl"), liberty=tcl_path(lib.resolve())))
    proc = run_to_end([shutil.which("sta"), "-no_init", "-no_splash", "-exit", script.name], cwd=workdir,
                      capture_output=True, text=True, check=True)
    return failure_lines(proc.stdout + proc.stderr)


@pytest.fixture(scope="module")
def record() -> list[DcalcArc]:
    return parse_dcalc(RECORD.read_text(), source=str(RECORD))


# ---------------------------------------------------------------- pure


def test_netlist_with_and_without_the_mux():
    text = tristate_verilog(True)
    assert "bw_ebufn_1 u0 (.A(a), .TE_B(te0_b), .Z(bus));" in text
    assert "bw_ebufn_1 u1 (.A(b), .TE_B(te1_b), .Z(bus));" in text
    assert "bw_mux2_1 um (.A0(bus), .A1(c), .S(s), .X(y));" in text
    plain = tristate_verilog(False)
    assert "bw_mux2_1" not in plain and "output bus;" in plain and " s" not in plain.split("input")[1].split(";")[0]


def test_expected_edges_are_the_three_arc_kinds():
    edges = expected_edges(CELLS[DRIVER])
    assert [(e[0], e[2], e[4], e[5]) for e in edges] == [
        ("A", "combinational", "rise", "^"), ("A", "combinational", "fall", "v"),
        ("TE_B", "three_state_enable", "fall", "Z1"), ("TE_B", "three_state_enable", "fall", "Z0"),
        ("TE_B", "three_state_disable", "rise", "0Z"), ("TE_B", "three_state_disable", "rise", "1Z")]
    mux = expected_edges(CELLS[MUX], ("S",))
    assert sorted((e[3], e[4], e[5]) for e in mux) == [
        ("negative_unate", "fall", "^"), ("negative_unate", "rise", "v"),
        ("positive_unate", "fall", "v"), ("positive_unate", "rise", "^")]


def test_record_holds_every_edge(record):
    assert missing_edges(record, CELLS[DRIVER]) == []
    assert missing_edges(record, CELLS[MUX], ("S",)) == []
    kinds = {a.timing_type for a in record if a.cell == DRIVER}
    assert kinds == {"combinational", "three_state_enable", "three_state_disable"}
    for a in record:
        assert a.transition == pytest.approx(DCALC_TRANSITION, rel=1e-6)
        if a.timing_type == "three_state_disable":
            assert a.load is None and a.slew > 0  # tables over the transition alone: the current's fall time
        else:
            assert a.load >= DCALC_LOAD and a.slew > 0
    missing = missing_edges([a for a in record if a.timing_type != "three_state_disable"], CELLS[DRIVER])
    assert missing == ["TE_B ^ -> Z 0Z (three_state_disable, positive_unate)",
                       "TE_B ^ -> Z 1Z (three_state_disable, positive_unate)"]


def test_record_delays_are_the_liberty_tables(record):
    """Each delay OpenSTA took equals the sample's own table of that edge at OpenSTA's slew and load,
    within the rounding of the report; the opposite edge's table is far off there (a swap would show)."""
    checks = check_dcalc(record, SAMPLE)
    assert len(checks) == 10
    for c in checks:
        assert abs(c.error) <= c.bound < 0.02e-12
        assert c.swap_visible, c.arc.label
    z1 = next(c for c in checks if c.arc.out == "Z1")
    z0 = next(c for c in checks if c.arc.out == "Z0")
    assert z1.arc.edge == "rise" and z0.arc.edge == "fall"
    assert z1.arc.delay > z0.arc.delay + 50e-12  # Z -> 1 through the series pfets is the slower here


@pytest.mark.parametrize("timing_type, names", [("three_state_enable", ("Z1", "Z0")),
                                                ("three_state_disable", ("0Z", "1Z"))])
def test_swapped_three_state_tables_are_caught(tmp_path, record, timing_type, names):
    """cell_rise and cell_fall exchanged in a copy of the sample: the record no longer matches it."""
    bad = tmp_path / f"swapped_{timing_type}.lib"
    bad.write_text(faults.swap_tables(SAMPLE.read_text(), DRIVER, "TE_B", "Z", "cell_rise", "cell_fall", timing_type))
    with pytest.raises(CheckError, match=rf"swapped_{timing_type}\.lib.*TE_B [v^] -> Z {names[0]}.*Z {names[1]}"):
        check_dcalc(record, bad)


def test_parse_dcalc_names_a_broken_block():
    text = "Library: l\nCell: c\nArc sense: positive_unate\nArc type: combinational\nA ^ -> Y ^\nP = 1\n"
    with pytest.raises(ToolError, match=r"x\.log: arc A \^ -> Y \^: no input_net_transition or Delay"):
        parse_dcalc(text, source="x.log")
    with pytest.raises(ToolError, match="arc type 'latch'"):
        parse_dcalc(text.replace("combinational", "latch") + "input_net_transition = 0.1\nDelay = 0.2\n")


def test_rounding_bound_is_half_a_digit_plus_the_table_slope():
    tables = {"index_1": [1e-10, 2e-10], "index_2": [1e-15, 2e-15],
              "cell_rise": [[1e-10, 3e-10], [2e-10, 4e-10]]}
    # slopes: 1 per s of transition (1e-10 / 1e-10), 2e5 s/F of load (2e-10 / 1e-15)
    b = rounding_bound(tables, "cell_rise", 1.5e-10, 1.5e-15, 1e-15, 1e-18)
    assert b == pytest.approx(1e-15 + 1e-15 * 1 + 1e-18 * 2e5, rel=1e-9)
    line = {"index_1": [1e-10, 2e-10], "cell_rise": [1e-10, 5e-10]}
    assert rounding_bound(line, "cell_rise", 1.5e-10, None, 1e-15, 1e-18) == pytest.approx(1e-15 + 4e-15, rel=1e-9)


# ---------------------------------------------------------------- OpenSTA runs


def test_sample_reads_clean_and_a_disable_group_without_transitions_warns(tmp_path):
    """What OpenSTA 3.1 says of the sample: nothing (the two select groups' `when`/`sdf_cond`, `three_state`
    and the 1-D `bw_tr_3` template are read silently). A copy whose disable group has no transition tables
    draws warning 1210 twice at that group's line: why the writer gives it the drive current's fall time."""
    assert sta_failure_lines(SAMPLE, tmp_path) == []
    text = SAMPLE.read_text()
    start, end = disable_group(text)
    group = re.sub(r"\n\s*(rise|fall)_transition \(bw_tr_\d+\) \{[^}]*\}", "", text[start:end])
    bare = tmp_path / "bare.lib"
    bare.write_text(text[:start] + group + text[end:])
    line = text[:start].count("\n") + 1
    assert sta_failure_lines(bare, tmp_path) == [
        f"Warning 1210: {bare.resolve()} line {line}, missing rise_transition.",
        f"Warning 1210: {bare.resolve()} line {line}, missing fall_transition."]
    assert sta_failure_lines(without_disable(tmp_path), tmp_path) == []


def test_sample_reads_clean(tmp_path):
    assert sta_stage.read_liberty(SAMPLE, tmp_path) == "benchwire_sky130A_tt_025C_1v80"


def test_tristate_report_on_the_sample(tmp_path):
    checks = tristate_report(SAMPLE, tmp_path)
    assert {c.arc.out for c in checks if c.arc.cell == DRIVER} == {"^", "v", "Z1", "Z0", "0Z", "1Z"}
    assert all(c.swap_visible for c in checks)


def test_report_without_the_disable_group(tmp_path):
    """On the sample without its disable group OpenSTA reads clean: every delay it reports equals the
    Liberty's, and the report, lacking the disable arcs, is refused naming them."""
    lib = without_disable(tmp_path)
    arcs = run_dcalc(lib, tmp_path)
    checks = check_dcalc(arcs, lib)
    assert {c.arc.out for c in checks if c.arc.cell == DRIVER} == {"^", "v", "Z1", "Z0"}
    assert len([c for c in checks if c.arc.cell == MUX]) == 4
    with pytest.raises(CheckError, match=r"lacks TE_B \^ -> Z 0Z \(three_state_disable, positive_unate\), TE_B \^ "
                                         r"-> Z 1Z"):
        tristate_report(lib, tmp_path)


def test_select_senses_exchanged_are_caught(tmp_path):
    """The two S groups of bw_mux2_1 with their senses exchanged in the library OpenSTA reads: its
    delays, checked against the right library, differ for each select edge."""
    lib = without_disable(tmp_path)
    bad = tmp_path / "senses.lib"
    bad.write_text(faults.exchange_senses(lib.read_text(), MUX, "S", "X"))
    arcs = run_dcalc(bad, tmp_path)
    with pytest.raises(CheckError, match=r"bw_mux2_1 S \^ -> X v \(combinational, negative_unate\)"):
        check_dcalc(arcs, lib)


def test_report_without_the_mux(tmp_path):
    lib = without_disable(tmp_path)
    arcs = run_dcalc(lib, tmp_path, mux=False)
    assert {a.cell for a in arcs} == {DRIVER}
    assert "bw_mux2_1" not in (tmp_path / "tribus.v").read_text()


# ---------------------------------------------------------------- the stage


def _checkout(tmp_path: Path, root: Path, lib: Path) -> Path:
    (tmp_path / "liberty").mkdir(parents=True)
    shutil.copyfile(lib, tmp_path / "liberty" / LIB_NAME)
    (tmp_path / "cells").symlink_to(root / "cells")
    return tmp_path


def test_sta_stage_names_an_absent_ebufn(tmp_path, root, make_run, capsys):
    """A copy of the committed library without bw_ebufn_1 (as the liberty stage leaves out a cell whose
    gate missed): the stage says so in one line and passes."""
    from test_synth import without_cell

    lib = tmp_path / "without.lib"
    lib.write_text(without_cell((root / "liberty" / LIB_NAME).read_text(), "bw_ebufn_1"))
    run = make_run(_checkout(tmp_path / "co", root, lib), cells=("bw_ebufn_1",))
    assert sta_stage.main(run) == 0
    out = capsys.readouterr().out
    assert f"sta: bw_ebufn_1 skipped: not in {LIB_NAME}; no three-state report" in out
    assert "report_dcalc" not in out


def test_sta_stage_reports_the_ebufn_arcs(tmp_path, root, make_run, capsys):
    run = make_run(_checkout(tmp_path, root, SAMPLE), cells=("bw_inv_1", "bw_mux2_1", "bw_ebufn_1"))
    assert sta_stage.main(run) == 0
    out = capsys.readouterr().out
    for edge in ("A ^ -> Z ^", "TE_B v -> Z Z1", "TE_B v -> Z Z0", "TE_B ^ -> Z 0Z", "TE_B ^ -> Z 1Z", "S ^ -> X v"):
        line = rf"sta:   bw_\w+ {re.escape(edge)} .*: -?\d+\.\d+ ps at .*\(Liberty -?\d+\.\d+ ps\)"
        assert re.search(line, out), edge
