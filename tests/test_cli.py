"""Command line, set-up script, file modes and provenance of the committed reports."""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

import pytest

from benchwire.cells import CELLS
from benchwire.cli import STAGES, build_parser, main
from benchwire.errors import BenchwireError
from benchwire.fsutil import read_text, write_atomic
from benchwire.run import git_commit, run_date
from conftest import run_to_end


@pytest.mark.parametrize("stage", [*STAGES, "all"])
def test_each_stage_help_says_what_it_reads_and_writes(stage, capsys):
    with pytest.raises(SystemExit) as done:
        main([stage, "--help"])
    assert done.value.code == 0
    out = capsys.readouterr().out
    assert "reads:" in out and "writes:" in out and "--jobs" in out and "BENCHWIRE_JOBS" in out


def test_python_dash_m_benchwire_runs_the_cli(tmp_path):
    """``python3 -m benchwire`` is the ``benchwire`` script: usage and every stage on --help, exit 0;
    a bad argument exits with the parser's status 2, so the exit code is main's."""
    env = {**os.environ, "PYTHONWARNINGS": "error"}
    proc = run_to_end([sys.executable, "-m", "benchwire", "--help"], capture_output=True, text=True,
                      cwd=tmp_path, env=env)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.startswith("usage: benchwire ")
    assert all(stage in proc.stdout for stage in [*STAGES, "all"])
    assert proc.stderr == ""
    bad = run_to_end([sys.executable, "-m", "benchwire", "nostage"], capture_output=True, text=True,
                     cwd=tmp_path, env=env)
    assert bad.returncode == 2 and "invalid choice: 'nostage'" in bad.stderr and bad.stdout == ""


def test_options_are_taken_after_the_stage_name_too():
    args = build_parser().parse_args(["sta", "--jobs", "3", "--cell", "bw_inv_1", "--kit", "sky130A"])
    assert (args.stage, args.jobs, args.cells, args.kit) == ("sta", 3, ["bw_inv_1"], "sky130A")
    args = build_parser().parse_args(["--jobs", "2", "verify"])
    assert args.jobs == 2


def test_bad_jobs_value_is_refused(capsys):
    with pytest.raises(SystemExit) as done:
        main(["characterize", "--jobs", "0"])
    assert done.value.code == 2 and "--jobs" in capsys.readouterr().err


def test_files_keep_the_umask_mode(tmp_path):
    old = os.umask(0o027)
    try:
        path = tmp_path / "f.txt"
        path.write_text("old")
        os.chmod(path, 0o600)
        write_atomic(path, "new")
        assert path.stat().st_mode & 0o777 == 0o640
        assert path.read_text() == "new"
    finally:
        os.umask(old)
    write_atomic(tmp_path / "g.txt", b"\x00")
    assert (tmp_path / "g.txt").stat().st_mode & 0o777 == 0o666 & ~old
    assert sorted(p.name for p in tmp_path.iterdir()) == ["f.txt", "g.txt"]


def test_read_text_names_file_and_line_of_a_non_text_byte(tmp_path):
    p = tmp_path / "x.spice"
    p.write_bytes(b"* ok\nR1 a b 1k\n\xff\n")
    with pytest.raises(BenchwireError, match=re.escape(f"{p}:3: netlist is not text (byte 0xff")):
        read_text(p, "netlist")
    with pytest.raises(BenchwireError, match=re.escape(f"{tmp_path / 'gone'}: cannot read netlist")):
        read_text(tmp_path / "gone", "netlist")


def test_run_date_honours_source_date_epoch(monkeypatch):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "0")
    assert run_date() == "1970-01-01T00:00:00Z"
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "soon")
    with pytest.raises(BenchwireError, match="SOURCE_DATE_EPOCH"):
        run_date()


def test_git_commit_outside_a_checkout(tmp_path, root):
    assert git_commit(tmp_path).startswith("unknown")
    assert re.fullmatch(r"[0-9a-f]{12}(-dirty)?", git_commit(root))


def test_committed_reports_carry_stamps_of_this_history(root):
    """Liberty, verify, ring, path, cells and spine reports each carry the stamp of the run that last
    changed one of their values: a commit of this checkout's history, with the same kit, model files and
    ngspice (a rerun that reproduces the values leaves them as they are)."""
    stamps = [json.loads((root / "reports" / name).read_text())["provenance"]
              for name in ["ring.json", "path.json", *(f"verify_{c}.json" for c in CELLS)]]
    stamps += [r["run"] for r in json.loads((root / "reports" / "ring.json").read_text())["rings"]]
    pattern = re.compile(r"commit (\S+), (\S+); kit (\S+), model files sha256 ([0-9a-f]{16}); (\S+?)\.?$", re.M)
    texts = [(root / "reports" / n).read_text() for n in ("spine.md", "cells.md")]
    texts.append((root / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib").read_text())
    for text in texts:
        found = pattern.findall(text)
        assert found, text[:300]
        stamps += [{"commit": c, "date": d, "kit": k, "model_digest": m, "ngspice": n} for c, d, k, m, n in found]
    for s in stamps:
        assert s["kit"] == "sky130A" and s["ngspice"] == stamps[0]["ngspice"].rstrip(".")
        assert s["model_digest"][:16] == stamps[0]["model_digest"][:16]
        assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", s["date"].rstrip(";,"))
        commit = re.fullmatch(r"([0-9a-f]{12})(-dirty)?", s["commit"])
        assert commit, s
        ok = run_to_end(["git", "-C", str(root), "merge-base", "--is-ancestor", commit.group(1), "HEAD"],
                        capture_output=True)
        assert ok.returncode == 0, f"{s['commit']} is not in this checkout's history"


def test_a_cell_named_twice_is_one_cell(scratch, capsys):
    assert main(["ring", "--root", str(scratch), "--cell", "bw_nand2_1", "--cell", "bw_nand2_1"]) == 0
    out = capsys.readouterr().out
    assert "== summary: benchwire ring on bw_nand2_1 (sky130A)" in out
    assert out.count("ring: bw_nand2_1 is not a one-input inverting cell") == 1


# ------------------------------------------------------------------ set-up script


def fake_python(tmp_path: Path, pip_status: int) -> Path:
    """A python3 whose ``-m pip`` only exits with ``pip_status``; everything else is the real one."""
    exe = tmp_path / "python3"
    exe.write_text(f'#!/bin/sh\nif [ "$1" = "-m" ] && [ "$2" = "pip" ]; then exit {pip_status}; fi\n'
                   f'exec {sys.executable} "$@"\n')
    exe.chmod(0o755)
    return exe


def test_setup_fails_when_pip_fails(tmp_path, root):
    env = {**os.environ, "PYTHON": str(fake_python(tmp_path, 1))}
    proc = run_to_end(["bash", str(root / "scripts" / "setup.sh")], capture_output=True, text=True, env=env)
    assert proc.returncode != 0 and "setup: installed" not in proc.stdout


def test_setup_fails_when_python_imports_another_checkout(tmp_path, root):
    other = tmp_path / "other" / "src" / "benchwire"
    other.mkdir(parents=True)
    (other / "__init__.py").write_text("")
    env = {**os.environ, "PYTHON": str(fake_python(tmp_path, 0)), "PYTHONPATH": str(other.parent)}
    proc = run_to_end(["bash", str(root / "scripts" / "setup.sh")], capture_output=True, text=True, env=env)
    assert proc.returncode != 0
    assert f"imports benchwire from {other}, not from this checkout" in proc.stderr


#: What each tool prints when asked its version, as the versions every figure stands on print it.
GOOD_VERSIONS = {"ngspice": "******\n** ngspice-45 : Circuit level simulation program", "sta": "3.1.0",
                 "yosys": "Yosys 0.69+post (git sha1 v0.69, Release)", "magic": "8.3.629",
                 "netgen": "Netgen 1.5.321 compiled on Thu Jan  1 00:00:01 UTC 1970", "klayout": "KLayout 0.30.8"}


def fake_tools(folder: Path, **prints: str | None) -> str:
    """A PATH whose tools print ``prints`` (the good versions for the others; None: no such tool),
    with the system's own commands after them."""
    folder.mkdir()
    for tool, text in {**GOOD_VERSIONS, **prints}.items():
        if text is not None:
            exe = folder / tool
            exe.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\n")
            exe.chmod(0o755)
    return f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"


def check_tools(root: Path, path: str) -> tuple[int, list[str], str]:
    proc = run_to_end(["bash", str(root / "scripts" / "tools.sh")], capture_output=True, text=True,
                      env={**os.environ, "PATH": path})
    return proc.returncode, proc.stderr.splitlines(), proc.stdout


def test_tools_at_the_versions_the_figures_stand_on_pass(tmp_path, root):
    status, err, out = check_tools(root, fake_tools(tmp_path / "bin", klayout="KLayout 0.31.2", sta="3.2.0"))
    assert (status, err) == (0, [])
    assert out == "setup: tools ngspice 45, sta 3.2.0, yosys 0.69, magic 8.3.629, netgen 1.5.321, klayout 0.31.2\n"


@pytest.mark.parametrize("tool, prints, line", [
    ("ngspice", "** ngspice-44 : Circuit level simulation program", "ngspice 44 ({exe}), ngspice 45 exactly needed"),
    ("ngspice", "** ngspice-46 : Circuit level simulation program", "ngspice 46 ({exe}), ngspice 45 exactly needed"),
    ("sta", "2.6.0", "sta 2.6.0 ({exe}), 3.1 or later needed"),
    ("yosys", "Yosys 0.38 (git sha1 543faed9c8c)", "yosys 0.38 ({exe}), 0.69 or later needed"),
    ("magic", "8.2.194", "magic 8.2.194 ({exe}), 8.3 or later needed"),
    ("netgen", "Netgen 1.4.81 compiled on today", "netgen 1.4.81 ({exe}), 1.5 or later needed"),
    ("klayout", "KLayout 0.29.11", "klayout 0.29.11 ({exe}), 0.30 or later needed"),
    ("klayout", "command not understood", "klayout ({exe}): no version in the output of 'klayout -v' "
                                          "(0.30 or later needed)"),
    ("yosys", None, "yosys is not on PATH (0.69 or later needed)"),
])
def test_a_wrong_tool_is_one_line_naming_it_the_version_found_and_needed(tmp_path, root, tool, prints, line):
    status, err, out = check_tools(root, fake_tools(tmp_path / "bin", **{tool: prints}))
    assert status == 1 and out == ""
    assert err == ["setup: " + line.format(exe=tmp_path / "bin" / tool)]


def test_the_tools_on_this_machine_pass(root):
    status, err, out = check_tools(root, os.environ["PATH"])
    assert (status, err) == (0, []) and out.startswith("setup: tools ngspice 45, ")
