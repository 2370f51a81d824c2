"""Spine and cells reports, the closing summary, PENDING.md and its expected failures."""
import re

import pytest

from benchwire.pending import HEADER, generated_rows, with_rows
from benchwire.report import cell_row, format_cells, format_spine, pending_rows, stage_verdict
from benchwire.run import Outcome, Stamp

STAMP = Stamp(date="2026-12-16T00:00:00Z", commit="0123456789ab", kit="sky130A", models="m",
              model_digest="f" * 64, ngspice="ngspice-45")


def test_pending_rows_are_read_from_the_table(root):
    rows = pending_rows(root)
    assert "wires-spef" in rows
    assert "row" not in rows


def test_spine_marks_failed_steps_and_the_rows_left_out():
    outcomes = {"lvs": Outcome("fail", "5 of 6 cell(s) match uniquely; mismatch: bw_nor2_1"),
                "verify": Outcome("fail", "peer median 10.4 % > 10 %", "5 % or 2 ps"),
                "liberty": Outcome("pass", "5 cells; left out: bw_inv_1", "kit header", ("left-out-bw_inv_1",))}
    text = format_spine(outcomes, ["left-out-bw_inv_1"], STAMP, ("bw_inv_1",))
    lvs = next(ln for ln in text.splitlines() if ln.startswith("| lvs"))
    assert lvs.endswith("| fail |") and "mismatch: bw_nor2_1" in lvs
    verify = next(ln for ln in text.splitlines() if ln.startswith("| verify"))
    assert "| 5 % or 2 ps | peer median 10.4 % > 10 % | fail |" in verify
    liberty = next(ln for ln in text.splitlines() if ln.startswith("| liberty"))
    assert liberty.endswith("| 5 cells; left out: bw_inv_1 | pass; PENDING.md row left-out-bw_inv_1 |")
    steps = [ln.split("|")[1].strip() for ln in text.splitlines() if ln.startswith("| ") and "---" not in ln][1:]
    assert steps.index("verify") + 1 == steps.index("liberty")
    assert "| ring | ngspice, OpenSTA |" in text and "| not run | not run |" in text
    assert "commit 0123456789ab, 2026-12-16T00:00:00Z" in text and "ngspice-45" in text


def test_stage_verdict_per_cell():
    ledger = {"drc": {"status": 1, "lines": ["drc: bw_inv_1: magic drc(fast): 0 error(s)",
                                             "drc: bw_nor2_1: FAIL magic drc(fast): poly.2 x1"]}}
    assert stage_verdict(ledger, "drc", "bw_inv_1") == "pass"
    assert stage_verdict(ledger, "drc", "bw_nor2_1") == "FAIL"
    assert stage_verdict(ledger, "lvs", "bw_inv_1") == "not run"
    assert stage_verdict(ledger, "drc", "bw_buf_1") == "not run"


def test_cells_report_row_from_a_verify_record(root):
    verify = {"peer": {"extracted": 0.105, "plain": 0.12},
              "checks": [
                  {"entry": "cell_fall", "where": "A->Y", "ratio": 0.62, "passed": True, "liberty": 1, "measured": 1},
                  {"entry": "timing_sense", "where": "A->Y", "ratio": None, "passed": True,
                   "liberty": "negative_unate", "measured": "negative_unate"},
                  {"entry": "rise_capacitance", "where": "A", "ratio": 0.2, "passed": True,
                   "liberty": 2.2e-15, "measured": 2.21e-15},
                  {"entry": "fall_capacitance", "where": "A", "ratio": 0.2, "passed": True,
                   "liberty": 1.9e-15, "measured": 1.95e-15}]}
    row = cell_row(root, "sky130A", "bw_inv_1", {"lvs": {"status": 0, "lines": ["lvs: bw_inv_1: match"]}}, verify)
    assert row["size"].startswith("1.38 x 2.72")
    assert row["devices"].startswith("2: nfet 1x0.65") and "pfet 1x1.00" in row["devices"]
    assert row["worst"] == {"cell_fall": "0.62 (A->Y)", "timing_sense": "matches",
                            "rise_capacitance": "0.20 (A)", "fall_capacitance": "0.20 (A)"}
    text = format_cells([row], STAMP, "| cell | decks |\n|---|---|\n| bw_inv_1 | 218 |")
    line = next(ln for ln in text.splitlines() if ln.startswith("| bw_inv_1 |"))
    assert "2.200 / 1.900" in line and "10.5 % / 12.0 %" in line and "pass" in line
    assert "## Cost" in text and "| bw_inv_1 | 218 |" in text


def test_every_expected_failure_names_a_pending_row_and_every_row_has_one(root):
    """xfail only by naming a PENDING.md row, strictly (a marker, or ``pending_figure`` for a measured
    figure, which also bounds the value); and no row without its expected failure, but the rows the
    liberty stage writes for what it left out, which no expected failure names, and the wall-clock
    figure of the whole check, which `.ci/run` measures and prints with its row on every run (no test
    may time itself)."""
    generated = set(generated_rows((root / "PENDING.md").read_text()))
    rows = set(pending_rows(root)) - generated
    named = set(re.findall(r"PENDING\.md row ([\w-]+)\)\"$", (root / ".ci" / "run").read_text(), re.M))
    assert named == {"ci-60-min"}
    for path in (root / "tests").glob("test_*.py"):
        text = path.read_text()
        for m in re.finditer(r"xfail\(([^)]*)\)", text):
            args = m.group(1)
            if "reason" not in args:
                continue
            assert "strict=True" in args, f"{path.name}: {args}"
            r = re.search(r'reason="PENDING\.md row ([\w-]+)"', args)
            assert r, f"{path.name}: xfail without a PENDING.md row: {args}"
            named.add(r.group(1))
        named.update(re.findall(r'pending_figure\(\s*"([\w-]+)"', text))
        assert not re.search(r"pytest\.xfail\(", text), f"{path.name}: imperative xfail outside pending_figure"
    assert named == rows and not named & generated


def test_pending_lists_every_unbuilt_part_of_the_specification(root):
    """The parts of the specification not built yet, first and next release, each a row."""
    rows = set(pending_rows(root))
    assert {"fault-wire-c-x1000", "wires-spef", "wires-hand-rc",
            "wires-elmore-pi", "solver-cells", "solver-tables", "solver-ring", "ring-predictor", "corners-ss-ff",
            "temp-sweep", "port-ihp-sg13g2"} <= rows


def test_generated_rows_stand_between_the_markers_and_are_read_like_the_others(root, tmp_path):
    """The liberty stage's rows of the cells it writes replace theirs and keep the others' (a ``--cell``
    run), in library order; the committed block is empty; a file without one gets it at its end."""
    text = (root / "PENDING.md").read_text()
    assert generated_rows(text) == {} and with_rows(text, {}, ("bw_inv_1",), ("bw_inv_1",)) == text
    order = ("bw_inv_1", "bw_inv_2", "bw_nand2_1")
    row = {n: f"| {n} | f | b | m | r |" for n in ("left-out-bw_inv_1", "left-out-bw_nand2_1-B-Y", "left-out-bw_inv_2")}
    one = with_rows(text, {k: row[k] for k in ("left-out-bw_nand2_1-B-Y", "left-out-bw_inv_1")},
                    ("bw_inv_1", "bw_nand2_1"), order)
    assert list(generated_rows(one)) == ["left-out-bw_inv_1", "left-out-bw_nand2_1-B-Y"]
    two = with_rows(one, {"left-out-bw_inv_2": row["left-out-bw_inv_2"]}, ("bw_inv_1", "bw_inv_2"), order)
    assert list(generated_rows(two)) == ["left-out-bw_inv_2", "left-out-bw_nand2_1-B-Y"]
    (tmp_path / "PENDING.md").write_text(two)
    assert set(pending_rows(root)) | {"left-out-bw_inv_2", "left-out-bw_nand2_1-B-Y"} == set(pending_rows(tmp_path))
    assert two.count(HEADER[0]) == 2 and with_rows(two, {}, order, order) == text
    bare = "# Pending figures\n\n| row | figure | bar | last measured | reason |\n|---|---|---|---|---|\n| a | b | c | d | e |\n"
    added = with_rows(bare, {"left-out-bw_inv_1": row["left-out-bw_inv_1"]}, ("bw_inv_1",), order)
    assert added.startswith(bare) and list(generated_rows(added)) == ["left-out-bw_inv_1"]


def test_malformed_markers_are_one_line_naming_the_file_and_line(root):
    from benchwire.errors import BenchwireError
    from benchwire.pending import BEGIN, END

    text = (root / "PENDING.md").read_text()
    lines = text.splitlines()
    for bad, line in ((text.replace(END + "\n", ""), lines.index(BEGIN) + 1),
                      (text + BEGIN + "\n", len(lines) + 1)):
        with pytest.raises(BenchwireError, match=rf"^PENDING\.md:{line}: the left-out rows need one begin marker"):
            with_rows(bad, {}, (), ())
