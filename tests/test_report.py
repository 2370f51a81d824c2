"""Spine report and PENDING.md parsing."""
from benchwire.report import format_spine, pending_rows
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
