"""Committed outputs rewritten only when a value changes; library and ring merges; the closing summary;
the corners, temperatures and kits the command line runs. Pure functions on synthetic inputs."""
from __future__ import annotations

import io
import re
from pathlib import Path

import pytest

from benchwire.errors import BenchwireError, KitError
from benchwire.fsutil import PNG_VALUES_KEY, mask_volatile, png_defect, png_text, publish
from benchwire.liberty.header import LibertyError
from benchwire.liberty.merge import library_parts
from benchwire.report import format_summary
from benchwire.ring.stage import merge_rings
from benchwire.run import Outcome, Run, RunLog, Stamp
from benchwire.scope import check_corner, check_kit, check_temperature

STAMP = Stamp(date="2026-12-16T00:00:00Z", commit="0123456789ab", kit="sky130A", models="m",
              model_digest="f" * 64, ngspice="ngspice-45")


def report(commit: str, date: str, value: float) -> str:
    return (f"Run: commit {commit}, {date}; kit sky130A, model files sha256 ffff; ngspice-45.\n"
            f'{{"provenance": {{"commit": "{commit}", "date": "{date}"}}, "value": {value!r}}}\n'
            f"work in runs/sky130A/{date[:10].replace('-', '')}T010203Z-4242-ab_cd12/sta\n")


def test_rerun_with_the_same_values_leaves_the_file_alone(tmp_path):
    path = tmp_path / "r.md"
    assert publish(path, report("0123456789ab", "2026-12-16T00:00:00Z", 1.5)) == "new"
    first = path.read_bytes()
    mtime = path.stat().st_mtime_ns
    assert publish(path, report("fedcba987654-dirty", "2026-12-17T09:09:09Z", 1.5)) == "unchanged"
    assert path.read_bytes() == first and path.stat().st_mtime_ns == mtime
    assert publish(path, report("unknown (not a git checkout)", "2026-12-18T00:00:00Z", 1.5)) == "unchanged"


def test_a_changed_value_rewrites_the_file_with_the_new_stamp(tmp_path):
    path = tmp_path / "r.md"
    publish(path, report("0123456789ab", "2026-12-16T00:00:00Z", 1.5))
    new = report("fedcba987654", "2026-12-17T09:09:09Z", 1.5000001)
    assert publish(path, new) == "updated"
    assert path.read_text() == new


def test_mask_keeps_everything_but_commit_date_and_run_folder():
    text = "model files sha256 3fc93253d0ff510d; ngspice-45; value 0.123456789ab"
    assert mask_volatile(text) == text
    assert mask_volatile("commit 0123456789ab-dirty, 2026-12-16T00:00:00Z") == "commit <commit>, <date>"
    assert mask_volatile('"run_commit": "abcdef012345"') == '"run_commit": "<commit>"'


def png(values_key: str | None, pixels: int) -> bytes:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=(1, 1), dpi=20)
    FigureCanvasAgg(fig)
    fig.text(0.1, 0.1, "x" * pixels)
    buf = io.BytesIO()
    meta = {"Software": None} | ({PNG_VALUES_KEY: values_key} if values_key else {})
    fig.savefig(buf, format="png", metadata=meta)
    return buf.getvalue()


def test_png_with_the_same_values_digest_is_left_alone(tmp_path):
    path = tmp_path / "p.png"
    a, b = png("digest-1", 1), png("digest-1", 5)
    assert a != b and png_text(a)[PNG_VALUES_KEY] == "digest-1"
    assert publish(path, a) == "new"
    assert publish(path, b) == "unchanged" and path.read_bytes() == a
    assert publish(path, png("digest-2", 1)) == "updated"
    assert publish(path, png(None, 3)) == "updated"
    assert png_text(b"not a png") == {}


@pytest.mark.parametrize("cut", ["half", "no IEND", "one byte", "a flipped pixel byte", "bytes after IEND"])
def test_a_png_that_does_not_decode_is_rewritten_though_its_digest_reads_the_same(tmp_path, cut):
    """A committed PNG cut in half keeps its text chunks (they come first): "unchanged" needs it whole."""
    path = tmp_path / "p.png"
    whole = png("digest-1", 3)
    assert png_defect(whole) is None
    broken = {"half": whole[:len(whole) // 2], "no IEND": whole[:-12], "one byte": whole[:-1],
              "a flipped pixel byte": whole[:-40] + bytes([whole[-40] ^ 0xFF]) + whole[-39:],
              "bytes after IEND": whole + b"\0"}[cut]
    assert png_text(broken)[PNG_VALUES_KEY] == "digest-1" and png_defect(broken)
    path.write_bytes(broken)
    assert publish(path, whole) == "updated" and path.read_bytes() == whole
    assert publish(path, png("digest-1", 5)) == "unchanged" and path.read_bytes() == whole


def test_png_defect_names_what_is_wrong():
    whole = png("d", 1)
    assert png_defect(b"GIF89a") == "no PNG signature"
    assert png_defect(whole[:len(whole) // 2]).startswith("cut short at byte")
    assert png_defect(whole + b"xyz") == "3 bytes after IEND"


def test_a_text_report_cut_short_is_rewritten(tmp_path):
    path = tmp_path / "r.md"
    text = report("0123456789ab", "2026-12-16T00:00:00Z", 1.5)
    path.write_text(text[: len(text) // 2])
    assert publish(path, text) == "updated" and path.read_text() == text


def test_peer_histogram_digest_covers_what_it_shows_not_noise(tmp_path):
    """Values that move inside their bins (their last digits) keep the digest; a count or a median
    in the legend that moves changes it."""
    from dataclasses import replace

    from test_peer_plot import groups

    from benchwire.verify.peer import histogram_data, histogram_digest

    base = groups()
    noisy = {k: [replace(e, ours=e.ours * (1 + 1e-9)) for e in v] for k, v in base.items()}
    moved = {k: list(v) for k, v in base.items()}
    e = moved["extracted"][0]
    moved["extracted"][0] = replace(e, ours=e.kit * (1 + e.rel_error + 0.2))
    digests = [histogram_digest("t", *histogram_data(g)) for g in (base, noisy, moved)]
    assert digests[0] == digests[1] != digests[2]


def test_peer_histogram_digest_ignores_the_footnote(tmp_path):
    from test_peer_plot import groups

    from benchwire.verify.peer import plot_histogram

    a = plot_histogram(groups(), tmp_path / "a.png", "t", "run: commit 0123456789ab")
    b = plot_histogram(groups(), tmp_path / "b.png", "t", "run: commit fedcba987654")
    assert a.read_bytes() != b.read_bytes()
    assert png_text(a.read_bytes())[PNG_VALUES_KEY] == png_text(b.read_bytes())[PNG_VALUES_KEY]
    c = plot_histogram(groups(), tmp_path / "c.png", "another title")
    assert png_text(c.read_bytes())[PNG_VALUES_KEY] != png_text(a.read_bytes())[PNG_VALUES_KEY]


def test_publish_names_an_unreadable_file(tmp_path):
    (tmp_path / "d").mkdir()
    with pytest.raises(BenchwireError, match=re.escape(str(tmp_path / "d"))):
        publish(tmp_path / "d", "x")


# ------------------------------------------------------------------ merges


LIBRARY = """/*
 * x: test.
 * a1 characterised by the run at commit 0123456789ab, 2026-12-16T00:00:00Z; kit sky130A.
 */
library (x) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t_2x2) {
    index_1 ("1, 2");
  }
  cell (a1) {
    pin (Y) { function : "(!A)"; /* a } in a comment */ }
  }
  cell ("b2") {
    area : 1;
  }
}
"""


def test_library_parts_splits_templates_cells_and_notes(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBRARY)
    parts = library_parts(path)
    assert list(parts.cells) == ["a1", "b2"] and list(parts.templates) == ["t_2x2"]
    assert parts.cells["a1"].startswith("  cell (a1) {") and parts.cells["a1"].endswith("*/ }\n  }")
    assert parts.cells["b2"] == '  cell ("b2") {\n    area : 1;\n  }'
    assert parts.notes == {"a1": " * a1 characterised by the run at commit 0123456789ab, 2026-12-16T00:00:00Z; "
                                 "kit sky130A."}


def test_library_with_a_cell_twice_or_unclosed_is_an_error_naming_the_file(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBRARY.replace('cell ("b2")', "cell (a1)"))
    with pytest.raises(LibertyError, match=re.escape(f"{path}:14: cell a1 is defined twice")):
        library_parts(path)
    path.write_text(LIBRARY[:-3])
    with pytest.raises(LibertyError, match=re.escape(f"{path}:5: library (x) is not closed by the end of the file (line 16)")):
        library_parts(path)


@pytest.mark.parametrize("fault, line, what", [
    ("stray", 11, "library (x) closes at line 11, but the file goes on at line 12: cell (a1) {"),
    ("stray indented", 11, "'}' closes library (x) of line 5, which is indented otherwise: a stray '}'? "
                           "(library (x) closes at line 11, but the file goes on at line 12: cell (a1) {)"),
    ("missing", 11, "cell (a1) is not closed before cell (b2) at line 13 (library (x) is not closed by the "
                    "end of the file (line 17))"),
    ("comment", 13, "comment opened at line 13 is not closed"),
    ("after", 17, "library (x) closes at line 17, but the file goes on at line 19: cell (c3) { }"),
    ("grammar", 13, "malformed Liberty: UnexpectedToken"),
])
def test_a_library_not_whole_is_refused_naming_file_and_line(tmp_path, fault, line, what):
    """The whole file is read before a merge takes any group of it: a stray, missing or extra brace,
    an open comment or a line the grammar refuses is one line naming the file and the line."""
    lines = LIBRARY.split("\n")
    if fault.startswith("stray"):
        lines.insert(10, "  }" if fault == "stray indented" else "}")
    elif fault == "missing":
        del lines[12]
    elif fault == "comment":
        lines.insert(12, "  /* open")
    elif fault == "after":
        lines.insert(18, "cell (c3) { }")
    else:
        lines.insert(12, "  ;;;")
    path = tmp_path / "x.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(LibertyError) as err:
        library_parts(path)
    assert str(err.value).startswith(f"{path}:{line}: {what}"), str(err.value)
    assert "\n" not in str(err.value)


def test_a_merge_never_writes_fewer_cells_than_it_read(kit, root, library, tmp_path, monkeypatch):
    """A writer that loses a kept cell (a patch on a copy of the code's behaviour) is refused with one
    line naming the file and the cell, before anything is written."""
    import benchwire.liberty.stage as stage

    real = stage.format_liberty

    def loses_the_last_cell(*args, **kwargs):
        text = real(*args, **kwargs)
        start = text.index("  cell (bw_buf_1)")
        end = text.index("\n  }\n", start) + 4
        return text[:start] + text[end:]

    monkeypatch.setattr(stage, "format_liberty", loses_the_last_cell)
    committed = root / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib"
    results, _ = library
    with pytest.raises(LibertyError, match=re.escape(f"{committed}: the merged library would drop cell(s) "
                                                     "bw_buf_1 of the 8 it holds; not written")):
        stage.merged_text(kit, [results["bw_nor2_1"]], committed, stamp=STAMP)


def test_merged_library_replaces_one_cell_and_keeps_the_others(kit, root, library, tmp_path):
    from benchwire.cells import CELLS
    from benchwire.liberty.stage import merged_text

    committed = root / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib"
    results, _ = library
    text, kept = merged_text(kit, [results["bw_nor2_1"]], committed, stamp=STAMP)
    assert kept == [c for c in CELLS if c != "bw_nor2_1"]
    out = tmp_path / "m.lib"
    out.write_text(text)
    new, old = library_parts(out), library_parts(committed)
    assert list(new.cells) == list(CELLS)
    assert all(new.cells[c] == old.cells[c] and new.notes[c] == old.notes[c] for c in kept)
    # the library's two templates (tables over transition and load; the disable tables over the transition)
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["bw_del_14x12", "bw_tr_14"]
    fresh, _ = merged_text(kit, [results["bw_nor2_1"]], tmp_path / "none.lib")
    assert fresh.count("  cell (") == 1


def ring(cell: str, n: int, f: float) -> dict:
    return {"cell": cell, "stages": n, "f_ngspice_hz": f}


def test_ring_merge_replaces_by_cell_and_length_in_library_order():
    old = [ring("bw_inv_1", 5, 1.0), ring("bw_inv_2", 5, 2.0), ring("bw_inv_4", 5, 3.0)]
    out = merge_rings(old, [ring("bw_inv_2", 5, 9.0), ring("bw_inv_1", 11, 4.0)])
    assert [(r["cell"], r["stages"], r["f_ngspice_hz"]) for r in out] == [
        ("bw_inv_1", 5, 1.0), ("bw_inv_1", 11, 4.0), ("bw_inv_2", 5, 9.0), ("bw_inv_4", 5, 3.0)]


# ------------------------------------------------------------------ summary


def fake_run(tmp_path: Path, outcomes: dict, written: dict) -> Run:
    from benchwire.kit import Kit

    log = RunLog(outcomes=outcomes, written=written)
    return Run(kit=Kit("sky130A", tmp_path), cells=("bw_inv_1",), root=tmp_path, folder=tmp_path / "runs" / "r1",
               jobs=None, stamp=STAMP, log=log)


def test_summary_shows_a_missed_gate_as_failed_with_the_rows_left_out_and_counts_verdicts(tmp_path):
    run = fake_run(tmp_path, {
        "verify": Outcome("fail", "peer median 10.4 % > 10 % (FAIL)", "10 %"),
        "liberty": Outcome("pass", "5 cells; left out: bw_inv_1", "kit header", ("left-out-bw_inv_1",)),
        "ring": Outcome("n/a", "no ring"),
    }, {"liberty/x.lib": "unchanged", "reports/verify_bw_inv_1.json": "updated"})
    text = format_summary(run, "all", ["verify", "liberty", "ring", "path"], 125.0, ["left-out-bw_inv_1", "x"])
    lines = text.splitlines()
    assert "  verify   fail: peer median 10.4 % > 10 % (FAIL) (bar: 10 %)" in lines
    assert "  liberty  pass; PENDING.md row left-out-bw_inv_1: 5 cells; left out: bw_inv_1 (bar: kit header)" in lines
    assert "  path     not run" in lines
    assert "  liberty/x.lib (unchanged)" in lines and "  reports/verify_bw_inv_1.json (updated)" in lines
    assert "run folder: runs/r1 (tool work, logs, ledger.json)" in lines
    assert any(ln.startswith("PENDING.md: 2 rows, 1 of them measured by this run (left-out-bw_inv_1)") for ln in lines)
    assert lines[-1] == "benchwire all: FAILED in 2 min 5 s: 1 pass, 1 fail, 1 n/a, 1 not run"
    with pytest.raises(BenchwireError, match="verdict 'pending' is not one of pass, fail, n/a"):
        Outcome("pending", "a missed gate is never pending")
    failed = fake_run(tmp_path, {"drc": Outcome("fail", "poly.2 x1")}, {})
    assert format_summary(failed, "drc", ["drc"], 3.25, []).splitlines()[-1] == \
        "benchwire drc: FAILED in 3.2 s: 1 fail"


def test_an_unknown_verdict_is_refused():
    with pytest.raises(BenchwireError, match="verdict 'ok'"):
        Outcome("ok", "x")


# ------------------------------------------------------------------ scope


def test_only_built_corners_temperatures_and_kits_are_accepted():
    assert check_corner("tt") == check_corner("tt_025C_1v80") == "tt_025C_1v80"
    assert check_temperature("25") == 25.0
    assert check_kit("sky130A") == "sky130A"
    with pytest.raises(BenchwireError, match=r"corner 'ss' is not built yet \(PENDING.md row corners-ss-ff\); "
                                             r"built: tt \(tt_025C_1v80\)"):
        check_corner("ss")
    with pytest.raises(BenchwireError, match=r"unknown corner 'nokit'"):
        check_corner("nokit")
    with pytest.raises(BenchwireError, match=r"temperature 85 C is not built yet \(PENDING.md row temp-sweep\)"):
        check_temperature("85")
    with pytest.raises(BenchwireError, match="not a temperature"):
        check_temperature("warm")
    with pytest.raises(KitError, match=r"nokit: kit 'ihp-sg13g2' is not supported yet \(PENDING.md row "
                                       r"port-ihp-sg13g2\); benchwire runs: sky130A$"):
        check_kit("ihp-sg13g2")
    with pytest.raises(KitError, match=r"nokit: unknown kit 'nokit'; benchwire runs: sky130A$"):
        check_kit("nokit")
