"""Spine report and PENDING.md parsing."""
from benchwire.report import cell_row, format_cells, format_spine, pending_rows, stage_verdict
from benchwire.run import Stamp

STAMP = Stamp(date="2026-12-16T00:00:00Z", commit="0123456789ab", kit="sky130A", models="m",
              model_digest="f" * 64, ngspice="ngspice-45")


def test_pending_rows_are_read_from_the_table(root):
    rows = pending_rows(root)
    assert "peer-inv1-extracted" in rows
    assert "row" not in rows


def test_spine_marks_failed_and_pending_steps(tmp_path):
    ledger = {"lvs": {"status": 1, "lines": [f"lvs: {tmp_path}/x: FAIL"]},
              "verify": {"status": 0, "lines": ["verify: ok"]}}
    text = format_spine(ledger, ["peer-inv1-extracted"], STAMP, ("bw_inv_1",), tmp_path)
    lvs = next(ln for ln in text.splitlines() if ln.startswith("| lvs"))
    assert "FAIL" in lvs and str(tmp_path) not in lvs
    verify = next(ln for ln in text.splitlines() if ln.startswith("| verify"))
    assert "pending peer-inv1-extracted" in verify
    assert "| ring |" in text and "not run" in text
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
    """xfail only by naming a PENDING.md row, strictly; and no row without its expected failure."""
    import re

    rows = set(pending_rows(root))
    named = set()
    for path in (root / "tests").glob("test_*.py"):
        for m in re.finditer(r"xfail\(([^)]*)\)", path.read_text()):
            args = m.group(1)
            if "reason" not in args:
                continue
            assert "strict=True" in args, f"{path.name}: {args}"
            r = re.search(r'reason="PENDING\.md row ([\w-]+)"', args)
            assert r, f"{path.name}: xfail without a PENDING.md row: {args}"
            named.add(r.group(1))
    assert named == rows
