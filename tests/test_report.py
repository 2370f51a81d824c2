"""Spine report and PENDING.md parsing."""
from benchwire.report import format_spine, pending_rows


def test_pending_rows_are_read_from_the_table(root):
    rows = pending_rows(root)
    assert "peer-inv1-extracted" in rows
    assert "row" not in rows


def test_spine_marks_failed_and_pending_steps(tmp_path):
    ledger = {"lvs": {"status": 1, "lines": [f"lvs: {tmp_path}/x: FAIL"]},
              "verify": {"status": 0, "lines": ["verify: ok"]}}
    text = format_spine(ledger, ["peer-inv1-extracted"], tmp_path)
    lvs = next(ln for ln in text.splitlines() if ln.startswith("| lvs"))
    assert "FAIL" in lvs and str(tmp_path) not in lvs
    verify = next(ln for ln in text.splitlines() if ln.startswith("| verify"))
    assert "pending peer-inv1-extracted" in verify
    assert "| ring |" in text and "not run" in text
