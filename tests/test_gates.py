"""Every accuracy gate is a hard gate: the verify stage judges a candidate library written from the
characterisation results and records its verdicts; the liberty stage leaves out of the library every
cell and arc whose gate missed and lists each in PENDING.md with its measured error.

The misses are planted in copies (tests/faults.py): one table value of one arc in a copy of a
characterisation result, caught by verify's own measurement; a kit-peer median past its bar in a
verdict record. Verify's direct runs are a stand-in for ngspice that returns the committed tables'
values (as in tests/test_single_item.py), so no simulator runs; the results are the committed tables.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import faults
from benchwire import cli
from benchwire.cells import get_cell
from benchwire.characterize.stage import result_path
from benchwire.errors import BenchwireError
from benchwire.liberty import stage as liberty_stage
from benchwire.liberty.contents import library_arcs
from benchwire.liberty.merge import library_parts
from benchwire.pending import generated_rows
from benchwire.report import pending_rows
from benchwire.verify import stage as verify_stage
from benchwire.verify.entries import EntryCheck, check_pin_caps
from benchwire.verify.record import build_record, file_digest, record_path, write_record
from conftest import make_scratch, write_results
from test_single_item import LIB_NAME, stand_in_pool

KIT, CORNER = "sky130A", "tt_025C_1v80"
#: The planted miss: bw_nor2_1 B->Y cell_rise at transition index 6, load index 8, 30 % high (a knot
#: away from the limit lines, the table still non-decreasing in load, so the held-out runs catch it).
PLANT = ("bw_nor2_1", "B", "Y", "cell_rise", 6, 8, 1.3)
CELLS = ("bw_inv_2", "bw_nor2_1")
#: The kit-peer bar of the extracted netlist (the specification's), for the planted peer miss.
PEER_EXTRACTED = 0.10


@pytest.fixture
def reference(root, tmp_path) -> Path:
    """The committed library, copied: the stand-in's ngspice values."""
    return Path(shutil.copyfile(root / "liberty" / LIB_NAME, tmp_path / "reference.lib"))


def checkout(tmp_path: Path, name: str, cells=CELLS) -> Path:
    co = make_scratch(tmp_path / name)
    write_results(co, cells)
    return co


def run_stage(module, co: Path, cells, make_run):
    run = make_run(co, cells)
    run.log.stage = module.__name__.split(".")[1]
    assert module.main(run) == 0
    return run.log.outcomes[run.log.stage]


def verify_and_write(co: Path, cells, make_run, monkeypatch, reference: Path):
    """The verify stage (stand-in runs) and then the liberty stage on ``cells`` of ``co``; their outcomes."""
    monkeypatch.setattr(verify_stage, "run_pool", stand_in_pool(reference, lambda listed: None))
    return run_stage(verify_stage, co, cells, make_run), run_stage(liberty_stage, co, cells, make_run)


def drop_timing(text: str, cell: str, related_pin: str, pin: str) -> str:
    """Liberty text without the timing group of one arc (its lines)."""
    t0, t1 = faults._timing(text, cell, pin, related_pin)
    return text[:t0] + text[t1 + 1:]


def test_plant_keeps_the_table_non_decreasing_in_load(reference):
    """The plant is caught by a value at points the table never used, not by the monotone check."""
    cell, rp, pin, table, i, j, f = PLANT
    from benchwire.liberty.reader import read_arc_tables

    v = read_arc_tables(reference, cell, rp, pin)[table]
    assert v[i, j - 1] < f * v[i, j] < v[i, j + 1]


def test_planted_miss_on_one_arc_leaves_that_arc_alone_out(tmp_path, make_run, monkeypatch, reference, root):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "1797206400")
    good, planted = checkout(tmp_path, "good"), checkout(tmp_path, "planted")
    cell, rp, pin, table, i, j, f = PLANT
    res = result_path(planted, KIT, CORNER, cell)
    res.write_text(faults.scale_result_value(res.read_text(), rp, pin, table, i, j, f))

    v_good, l_good = verify_and_write(good, CELLS, make_run, monkeypatch, reference)
    v_bad, l_bad = verify_and_write(planted, CELLS, make_run, monkeypatch, reference)
    assert (v_good.verdict, v_bad.verdict) == ("pass", "fail")
    assert f"FAIL {cell} {table} at {rp}->{pin}" in v_bad.figure

    # the record: that arc fails on its own table at a held-out point, measured; the rest passes
    rec = json.loads(record_path(planted, KIT, CORNER, cell).read_text())
    assert rec["results_sha256"] == file_digest(res)
    arcs = {(a["related_pin"], a["pin"]): a for a in rec["arcs"]}
    bad = arcs[(rp, pin)]
    assert bad["verdict"] == "fail" and arcs[("A", "Y")]["verdict"] == "pass"
    assert [c["entry"] for c in bad["failed"]] == [table]
    assert bad["worst"]["entry"] == table and bad["worst"]["ratio"] > 1 and "point" in bad["worst"]
    assert all(p["verdict"] == "pass" for p in rec["pins"]) and rec["other"] == []

    # the library: that arc alone is absent, every other cell and arc written as without the plant
    lib_good, lib_bad = good / "liberty" / LIB_NAME, planted / "liberty" / LIB_NAME
    assert library_arcs(lib_good)[cell] == {("A", "Y", ""), ("B", "Y", "")}
    assert library_arcs(lib_bad)[cell] == {("A", "Y", "")}
    assert lib_bad.read_text() == drop_timing(lib_good.read_text(), cell, rp, pin)
    assert list(library_parts(lib_bad).cells) == list(library_parts(root / "liberty" / LIB_NAME).cells)

    # PENDING.md: its row, with the measured error; the unplanted run's PENDING.md is the committed one
    rows = generated_rows((planted / "PENDING.md").read_text())
    row = f"left-out-{cell}-{rp}-{pin}"
    assert list(rows) == [row] and row in pending_rows(planted)
    assert f"{table} {bad['worst']['ratio']:.2f} of tolerance at {rp}->{pin}" in rows[row]
    assert (l_good.rows, l_bad.rows) == ((), (row,))
    assert (good / "PENDING.md").read_bytes() == (root / "PENDING.md").read_bytes()

    # the row goes when the gate passes: the result as characterised, judged again
    shutil.copyfile(result_path(good, KIT, CORNER, cell), res)
    v_again, _ = verify_and_write(planted, CELLS, make_run, monkeypatch, reference)
    assert v_again.verdict == "pass"
    assert generated_rows((planted / "PENDING.md").read_text()) == {}
    assert (planted / "PENDING.md").read_bytes() == (root / "PENDING.md").read_bytes()
    assert lib_bad.read_text() == lib_good.read_text()


def passing_checks(name: str) -> list[EntryCheck]:
    """Every check verify makes on a one-input cell, each passing (synthetic values)."""
    cell = get_cell(name)
    checks = []
    for a in cell.arcs:
        where = f"{a.related_pin}->{a.pin}"
        checks.append(EntryCheck("timing_sense", where, "negative_unate", "negative_unate", None, True))
        checks += [EntryCheck(t, where, 1e-11, 1e-11, 0.5, True) for t in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        checks += [EntryCheck("max_transition", a.related_pin, 1.5e-9, 1.5e-9, 0.1, True),
                   EntryCheck("max_capacitance", a.pin, 1.9e-13, 1.9e-13, 0.1, True)]
    caps = {"rise_capacitance": 2.2e-15, "fall_capacitance": 2.0e-15, "capacitance": 2.1e-15}
    for p in cell.inputs:
        checks += check_pin_caps(p.name, caps, caps)
    return checks


def write_records(co: Path, peer_factor: float) -> None:
    """Records of bw_inv_1 (its extracted kit-peer median at ``peer_factor`` of its bar) and bw_inv_2,
    every other check passing, each of its result as it is."""
    for name in ("bw_inv_1", "bw_inv_2"):
        res = result_path(co, KIT, CORNER, name)
        peer = {"extracted": peer_factor * PEER_EXTRACTED, "plain": 0.12, "kit netlist": 0.13} \
            if name == "bw_inv_1" else {}
        write_record(record_path(co, KIT, CORNER, name),
                     build_record(get_cell(name), passing_checks(name), peer, str(res), file_digest(res), {}))


def test_planted_peer_miss_leaves_the_whole_cell_out(tmp_path, make_run, monkeypatch, root):
    """bw_inv_1's extracted kit-peer median 2 % past its bar in its record (2 % inside in the twin): the
    cell is left out whole, its row in PENDING.md with the median; bw_inv_2 and every kept cell are
    written as in the twin. Both copies' PENDING.md hold a hand-written row named after bw_inv_1's peer
    median all along: no row makes a missed gate pass."""
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "1797206400")
    cells = ("bw_inv_1", "bw_inv_2")
    inside, past = checkout(tmp_path, "inside", cells), checkout(tmp_path, "past", cells)
    for co in (inside, past):
        text = (co / "PENDING.md").read_text()
        sep = text.index("|---|")
        end = text.index("\n", sep) + 1
        (co / "PENDING.md").write_text(text[:end] + "| peer-inv1-extracted | bw_inv_1 kit-peer median, "
                                       "extracted | <= 10 % | 10.2 % | planted by this test |\n" + text[end:])
        assert "peer-inv1-extracted" in pending_rows(co)
    write_records(inside, 0.98)
    write_records(past, 1.02)
    assert run_stage(liberty_stage, inside, cells, make_run).rows == ()
    out = run_stage(liberty_stage, past, cells, make_run)
    assert out.rows == ("left-out-bw_inv_1",) and "left out: bw_inv_1 (whole cell)" in out.figure

    a, b = library_parts(inside / "liberty" / LIB_NAME), library_parts(past / "liberty" / LIB_NAME)
    assert "bw_inv_1" in a.cells and "bw_inv_1" not in b.cells and "bw_inv_1" not in b.notes
    assert b.cells == {k: v for k, v in a.cells.items() if k != "bw_inv_1"}
    assert b.notes == {k: v for k, v in a.notes.items() if k != "bw_inv_1"}
    rows = generated_rows((past / "PENDING.md").read_text())
    assert list(rows) == ["left-out-bw_inv_1"]
    assert "kit-peer median (extracted) 10.2 %" in rows["left-out-bw_inv_1"] and "<= 10 %" in rows["left-out-bw_inv_1"]
    assert generated_rows((inside / "PENDING.md").read_text()) == {}


def test_a_record_of_another_result_is_refused_naming_it(tmp_path, make_run, monkeypatch, reference, capsys):
    co = checkout(tmp_path, "co", ("bw_inv_2",))
    verify_and_write(co, ("bw_inv_2",), make_run, monkeypatch, reference)
    lib, pend = (co / "liberty" / LIB_NAME).read_bytes(), (co / "PENDING.md").read_bytes()
    rec = record_path(co, KIT, CORNER, "bw_inv_2")
    res = result_path(co, KIT, CORNER, "bw_inv_2")
    res.write_text(faults.scale_result_value(res.read_text(), "A", "Y", "cell_fall", 0, 0, 1.01))  # characterised anew
    with pytest.raises(BenchwireError) as err:
        liberty_stage.main(make_run(co, ("bw_inv_2",)))
    line = str(err.value)
    assert line.startswith(f"{rec}: judged ") and "\n" not in line and "run the verify stage" in line
    capsys.readouterr()
    assert cli.main(["--root", str(co), "liberty", "--cell", "bw_inv_2"]) == 2
    assert capsys.readouterr().err.strip().splitlines() == [f"benchwire: error: {line}"]
    rec.unlink()
    with pytest.raises(BenchwireError, match=f"^{re.escape(str(rec))}: no verdict record of bw_inv_2 "):
        liberty_stage.main(make_run(co, ("bw_inv_2",)))
    rec.write_text("{")
    with pytest.raises(BenchwireError, match=f"^{re.escape(str(rec))}: not a verdict record of the verify stage"):
        liberty_stage.main(make_run(co, ("bw_inv_2",)))
    assert (co / "liberty" / LIB_NAME).read_bytes() == lib and (co / "PENDING.md").read_bytes() == pend


def test_verify_judges_the_results_not_the_committed_library(tmp_path, make_run, monkeypatch, reference):
    """A committed library that differs from the results (a table doubled in it) does not change the
    verdict: verify reads the candidate written from the results."""
    co = checkout(tmp_path, "co", ("bw_inv_2",))
    lib = co / "liberty" / LIB_NAME
    lib.write_text(faults.scale_table(lib.read_text(), "bw_inv_2", "A", "Y", "cell_rise", 2.0))
    v, _ = verify_and_write(co, ("bw_inv_2",), make_run, monkeypatch, reference)
    assert v.verdict == "pass"
    np.testing.assert_allclose(
        faults.pin_attr(lib.read_text(), "bw_inv_2", "A", "capacitance"),
        faults.pin_attr(reference.read_text(), "bw_inv_2", "A", "capacitance"))
    assert library_arcs(lib)["bw_inv_2"] == {("A", "Y", "")}
