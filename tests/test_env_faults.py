"""Faults of the machine, not of the input: each is one line naming the variable, folder or file and the
reason, exit status 2, before the first stage where it can be known, and nothing already written lost.

Read-only folders are made with ``chmod``; as root (which ``chmod`` does not stop) with ``chattr +i``.
Disk full is ``ENOSPC`` from ``os.write`` on the files concerned, monkeypatched in this process.
"""
from __future__ import annotations

import errno
import os
import re
import shutil
import signal
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

from benchwire import cli
from benchwire.cells import get_cell
from benchwire.errors import BenchwireError, SpiceError
from benchwire.fsutil import cache_root, publish, write_atomic
from benchwire.run import run_date
from conftest import run_to_end
from test_errors import LIB, one_error

CELL = "bw_inv_1"
MAG = f"cells/sky130A/{CELL}/{CELL}.mag"
#: Latest $SOURCE_DATE_EPOCH taken: 9999-12-31T23:59:59Z.
MAX_EPOCH = 253402300799
#: What the system says when a read-only folder refuses a new file: chmod, or chattr +i (root).
REFUSED = r"(Permission denied|Operation not permitted)"


def run_cli(root: Path, *args: str, **env: str) -> subprocess.CompletedProcess:
    """The command line in ``root`` with ``env`` over this process's environment; never a traceback."""
    full = {k: v for k, v in os.environ.items() if k != "SOURCE_DATE_EPOCH"}
    full.update(env)
    proc = run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(root), *args],
                      capture_output=True, text=True, env=full)
    assert "Traceback" not in proc.stderr, proc.stderr
    return proc


def error_line(proc: subprocess.CompletedProcess) -> str:
    """The one error line of a refused command (progress lines left out)."""
    return one_error(proc.returncode, [ln for ln in proc.stderr.splitlines() if " runs (" not in ln])


def refused_up_front(proc: subprocess.CompletedProcess, root: Path) -> str:
    """The error line of a command refused before any stage ran (no stage header, no run folder)."""
    line = error_line(proc)
    assert "== benchwire" not in proc.stdout, proc.stdout
    assert not (root / "runs").exists(), "refused before the run folder was made"
    return line


def _writable(folder: Path) -> bool:
    probe = folder / ".probe"
    try:
        probe.write_text("")
    except OSError:
        return False
    probe.unlink()
    return True


@contextmanager
def read_only(folder: Path):
    """``folder`` refusing new files, removals and renames in it, for root too."""
    mode = folder.stat().st_mode
    folder.chmod(0o555)
    immutable = False
    try:
        if _writable(folder):  # root: modes do not stop it, the immutable flag does
            folder.chmod(mode)
            run_to_end(["chattr", "+i", str(folder)], check=True, capture_output=True)
            immutable = True
        assert not _writable(folder), f"{folder} could not be made read-only"
        yield folder
    finally:
        if immutable:
            run_to_end(["chattr", "-i", str(folder)], check=True, capture_output=True)
        folder.chmod(mode)


@pytest.fixture
def disk_full(monkeypatch):
    """``full(folder)``: from then on, ``os.write`` to a file under ``folder`` fails with ENOSPC."""
    real_write = os.write
    full_folders: list[Path] = []

    def write(fd, data):
        try:
            target = Path(os.readlink(f"/proc/self/fd/{fd}"))
        except OSError:
            target = None
        if target is not None and any(f == target or f in target.parents for f in full_folders):
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return real_write(fd, data)

    monkeypatch.setattr(os, "write", write)
    return lambda folder: full_folders.append(Path(folder).resolve())


def temporaries(folder: Path) -> list[str]:
    return sorted(p.name for p in folder.iterdir() if p.name.endswith(".tmp"))


# --- the cache folder -------------------------------------------------------------------------

def test_read_only_cache_folder_is_refused_before_any_stage(scratch, tmp_path):
    cache = tmp_path / "cache"
    cache.mkdir()
    with read_only(cache):
        line = refused_up_front(run_cli(scratch, "layout", "--cell", CELL, BENCHWIRE_CACHE=str(cache)), scratch)
    assert re.fullmatch(rf"benchwire: error: {re.escape(str(cache))}: cache folder \(\$BENCHWIRE_CACHE\) "
                        rf"is not writable: {REFUSED}", line), line


@pytest.mark.parametrize("below", ["", "sub"])
def test_file_in_the_way_of_the_cache_is_refused_before_any_stage(scratch, tmp_path, below):
    blocker = tmp_path / "not_a_folder"
    blocker.write_text("a file where the cache folder should be\n")
    cache = blocker / below if below else blocker
    line = refused_up_front(run_cli(scratch, "layout", "--cell", CELL, BENCHWIRE_CACHE=str(cache)), scratch)
    assert line == (f"benchwire: error: {cache}: cache folder ($BENCHWIRE_CACHE) cannot be created: "
                    f"{blocker} is a file, not a folder")
    assert blocker.read_text() == "a file where the cache folder should be\n"


def test_cache_root_names_the_variable_in_process(tmp_path, monkeypatch):
    (tmp_path / "f").write_text("")
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "f"))
    with pytest.raises(BenchwireError, match=re.escape(f"{tmp_path / 'f'}: cache folder ($BENCHWIRE_CACHE)")):
        cache_root()


# --- read-only outputs --------------------------------------------------------------------------

def test_write_atomic_into_a_read_only_folder_keeps_the_old_file(tmp_path):
    folder = tmp_path / "liberty"
    folder.mkdir()
    lib = folder / "x.lib"
    lib.write_text("old library\n")
    with read_only(folder):
        with pytest.raises(BenchwireError) as err:
            write_atomic(lib, "new library\n")
        with pytest.raises(BenchwireError, match=rf"^{re.escape(str(lib))}: cannot write: {REFUSED}$"):
            publish(lib, "another library\n")
    assert re.fullmatch(rf"{re.escape(str(lib))}: cannot write: {REFUSED}", str(err.value))
    assert lib.read_text() == "old library\n"
    assert temporaries(folder) == []


def test_read_only_reports_folder_is_one_line_and_keeps_the_report(scratch, make_run, tmp_path, monkeypatch):
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    reports = scratch / "reports"
    reports.mkdir()
    (reports / "spine.md").write_text("old spine\n")
    run = make_run(scratch)
    with read_only(reports):
        with pytest.raises(BenchwireError, match=rf"^{re.escape(str(reports / 'spine.md'))}: cannot write: "
                                                 rf"{REFUSED}$"):
            run.publish(reports / "spine.md", "new spine\n")
    assert (reports / "spine.md").read_text() == "old spine\n"
    assert temporaries(reports) == []


def test_read_only_cell_folder_fails_the_layout_stage_in_one_line(scratch):
    folder = (scratch / MAG).parent
    before = (scratch / MAG).read_bytes()
    with read_only(folder):
        proc = run_cli(scratch, "layout", "--cell", CELL)
    line = error_line(proc)
    assert re.fullmatch(rf"benchwire: error: {re.escape(str(scratch / MAG))}: cannot write: {REFUSED}", line), line
    assert "== benchwire layout" in proc.stdout and "layout  fail: error: " in proc.stdout
    assert (scratch / MAG).read_bytes() == before
    assert temporaries(folder) == []


def test_read_only_runs_folder_is_one_line(scratch):
    (scratch / "runs" / "sky130A").mkdir(parents=True)
    with read_only(scratch / "runs" / "sky130A"):
        proc = run_cli(scratch, "layout", "--cell", CELL)
    line = error_line(proc)
    assert re.fullmatch(rf"benchwire: error: {re.escape(str(scratch / 'runs' / 'sky130A'))}: "
                        rf"cannot create the run folder: {REFUSED}", line), line
    assert "== benchwire" not in proc.stdout


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """A scratch checkout in which ``characterize --cell bw_inv_1`` has written its result and ``verify``
    its verdict record (status 0, or 1 for a missed gate: what the liberty stage then writes is not
    what these tests look at)."""
    from conftest import make_scratch

    co = make_scratch(tmp_path_factory.mktemp("env_faults") / "co")
    for stage, ok in (("characterize", (0,)), ("verify", (0, 1))):
        proc = run_cli(co, stage, "--cell", CELL, BENCHWIRE_JOBS=os.environ.get("BENCHWIRE_JOBS", "2"))
        assert proc.returncode in ok, proc.stderr[-2000:]
    return co


def test_read_only_liberty_folder_fails_the_liberty_stage_in_one_line(characterised):
    lib = characterised / LIB
    lib.write_bytes(lib.read_bytes() + b"/* an older library: the stage must rewrite it */\n")
    before = lib.read_bytes()
    with read_only(lib.parent):
        proc = run_cli(characterised, "liberty", "--cell", CELL)
    line = error_line(proc)
    assert re.fullmatch(rf"benchwire: error: {re.escape(str(lib))}: cannot write: {REFUSED}", line), line
    assert lib.read_bytes() == before
    assert temporaries(lib.parent) == []


# --- disk full ----------------------------------------------------------------------------------

def test_disk_full_in_write_atomic_keeps_the_old_file(tmp_path, disk_full):
    path = tmp_path / "out" / "r.json"
    path.parent.mkdir()
    path.write_text("old\n")
    disk_full(path.parent)
    with pytest.raises(BenchwireError, match=rf"^{re.escape(str(path))}: cannot write: No space left on device$"):
        write_atomic(path, "new " * 10000)
    assert path.read_text() == "old\n"
    assert temporaries(path.parent) == []


def test_disk_full_in_a_stage_is_one_line_exit_2(scratch, tmp_path, monkeypatch, capsys, disk_full):
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    monkeypatch.delenv("SOURCE_DATE_EPOCH", raising=False)
    before = (scratch / MAG).read_bytes()
    disk_full(scratch / "cells")
    status = cli.main(["--root", str(scratch), "layout", "--cell", CELL])
    err = capsys.readouterr().err.splitlines()
    assert (status, err) == (2, [f"benchwire: error: {scratch / MAG}: cannot write: No space left on device"])
    assert (scratch / MAG).read_bytes() == before
    assert temporaries((scratch / MAG).parent) == []


def test_an_oserror_no_layer_named_is_still_one_line(scratch, tmp_path, monkeypatch, capsys):
    import benchwire.layout.stage as layout_stage

    def main(run):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(scratch / "somewhere"))

    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    monkeypatch.delenv("SOURCE_DATE_EPOCH", raising=False)
    monkeypatch.setattr(layout_stage, "main", main)
    status = cli.main(["--root", str(scratch), "layout", "--cell", CELL])
    err = capsys.readouterr().err.splitlines()
    assert (status, err) == (2, [f"benchwire: error: {scratch / 'somewhere'}: Permission denied"])


# --- the environment ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["99999999999999999999", str(MAX_EPOCH + 1), "-1", "+5", "1.5"])
def test_source_date_epoch_out_of_range_is_refused_up_front(scratch, value):
    line = refused_up_front(run_cli(scratch, "layout", "--cell", CELL, SOURCE_DATE_EPOCH=value), scratch)
    assert line.startswith(f"benchwire: error: SOURCE_DATE_EPOCH={value!r}: not whole seconds from 0 to "
                           f"{MAX_EPOCH}"), line


def test_source_date_epoch_bounds(monkeypatch):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", str(MAX_EPOCH))
    assert run_date() == "9999-12-31T23:59:59Z"
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "0")
    assert run_date() == "1970-01-01T00:00:00Z"
    for bad in ("-1", "99999999999999999999"):
        monkeypatch.setenv("SOURCE_DATE_EPOCH", bad)
        with pytest.raises(BenchwireError, match=re.escape(f"SOURCE_DATE_EPOCH={bad!r}")):
            run_date()


@pytest.mark.parametrize("value, why", [("-3", "needs at least one worker"),
                                        ("two", "not a whole number of workers")])
def test_benchwire_jobs_is_refused_before_the_first_stage(scratch, value, why):
    line = refused_up_front(run_cli(scratch, "layout", "--cell", CELL, BENCHWIRE_JOBS=value), scratch)
    assert line == f"benchwire: error: BENCHWIRE_JOBS={value!r}: {why}"


def test_benchwire_jobs_zero_is_refused_before_the_first_stage_unless_jobs_is_given(scratch):
    line = refused_up_front(run_cli(scratch, "layout", "--cell", CELL, BENCHWIRE_JOBS="0"), scratch)
    assert line == "benchwire: error: BENCHWIRE_JOBS='0': needs at least one worker"
    proc = run_cli(scratch, "layout", "--cell", CELL, "--jobs", "1", BENCHWIRE_JOBS="0")
    assert proc.returncode == 0 and "== benchwire layout" in proc.stdout, proc.stderr


# --- tools on PATH ------------------------------------------------------------------------------

def test_every_stage_states_its_tools():
    assert list(cli.TOOLS) == list(cli.STAGES)
    assert set().union(*cli.TOOLS.values()) == {"magic", "klayout", "netgen", "ngspice", "sta", "yosys"}


@pytest.fixture
def path_without_ngspice(tmp_path) -> str:
    """A PATH holding every program of this one (first of each name wins) but ngspice."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not d or not os.path.isdir(d):
            continue
        for entry in os.scandir(d):
            if entry.name != "ngspice" and not (bin_dir / entry.name).exists() and os.access(entry.path, os.X_OK):
                (bin_dir / entry.name).symlink_to(entry.path)
    assert shutil.which("ngspice", path=str(bin_dir)) is None
    assert all(shutil.which(t, path=str(bin_dir)) for t in ("magic", "klayout", "netgen", "sta", "yosys"))
    return str(bin_dir)


def test_layout_runs_without_ngspice(scratch, path_without_ngspice):
    before = (scratch / MAG).read_bytes()
    proc = run_cli(scratch, "layout", "--cell", CELL, PATH=path_without_ngspice)
    assert proc.returncode == 0, proc.stderr
    stamp = next(ln for ln in proc.stdout.splitlines() if ln.startswith("benchwire: run folder"))
    assert stamp.endswith("; ngspice not used")
    assert (scratch / MAG).read_bytes() == before


def test_all_without_ngspice_is_refused_before_layout(scratch, path_without_ngspice):
    line = refused_up_front(run_cli(scratch, "all", PATH=path_without_ngspice), scratch)
    assert line == ("benchwire: error: ngspice is not on PATH (stages characterize, verify, ring, path, devices, "
                    "symmetry run it)")


def test_a_missing_tool_names_its_stage(scratch, tmp_path):
    line = refused_up_front(run_cli(scratch, "lvs", "--cell", CELL, PATH=str(tmp_path)), scratch)
    assert line == ("benchwire: error: netgen is not on PATH (stage lvs runs it); "
                    "magic is not on PATH (stage lvs runs it)")


# --- temporaries of killed runs -----------------------------------------------------------------

def test_a_killed_writers_temporary_is_removed_by_the_next_write_a_live_ones_kept(tmp_path):
    target = tmp_path / "r.json"
    target.write_text("old\n")
    # a run killed between writing its temporary and renaming it
    killed = run_to_end([sys.executable, "-c",
                         "import os, signal, sys\n"
                         "from benchwire import fsutil\n"
                         "os.replace = lambda *a: os.kill(os.getpid(), signal.SIGKILL)\n"
                         "fsutil.write_atomic(sys.argv[1], 'half-done run\\n')\n", str(target)])
    assert killed.returncode == -signal.SIGKILL
    (left,) = [p for p in tmp_path.iterdir() if p.name.endswith(".tmp")]
    dead_pid = int(re.fullmatch(r"\.r\.json\.(\d+)\.[0-9a-f]+\.tmp", left.name).group(1))
    assert left.read_text() == "half-done run\n" and target.read_text() == "old\n"
    live = subprocess.Popen(["sleep", "60"])
    try:
        busy = tmp_path / f".r.json.{live.pid}.0123abcd.tmp"       # a writer at work
        other = tmp_path / f".q.json.{dead_pid}.0123abcd.tmp"      # another file's
        busy.write_text("busy\n")
        other.write_text("not ours\n")
        write_atomic(target, "new\n")
        assert target.read_text() == "new\n"
        assert not left.exists()
        assert busy.read_text() == "busy\n" and other.read_text() == "not ours\n"
    finally:
        live.kill()
        live.wait()


# --- a missing crossing names its cause ---------------------------------------------------------

def _huge_load_netlist(root: Path, dest: Path, factor: float) -> Path:
    """bw_inv_1's extracted netlist with its output capacitor ``C11 VNB Y`` multiplied by ``factor``."""
    text = (root / f"cells/sky130A/{CELL}/{CELL}.rc.spice").read_text()
    m = re.search(r"^C11 VNB Y ([\d.]+)f$", text, re.M)
    assert m, "the committed netlist has C11 VNB Y"
    dest.write_text(text[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + text[m.end(1):])
    return dest


def test_run_task_with_a_huge_output_capacitor_names_deck_node_and_what_it_reached(kit, root, tmp_path):
    from benchwire.characterize.flow import conditions
    from benchwire.characterize.nldm import arc_tasks
    from benchwire.characterize.tasks import run_task

    cell = get_cell(CELL)
    net = _huge_load_netlist(root, tmp_path / f"{CELL}.rc.spice", 1e5)  # ~10 pF on Y
    _, cond = conditions(kit)
    task = next(t for t in arc_tasks(cell, cell.arcs[0], net, [20e-12], [1e-15], cond) if t.out_edge.value == "fall")
    with pytest.raises(SpiceError) as err:
        run_task(task)
    msg = str(err.value)
    m = re.fullmatch(rf"deck {re.escape(task.name)} \((\S+)\): output y came down to ([\d.]+) V of 0\.9 V "
                     r"by ([\d.]+) ns \(no fall crossing after 20 ps; end of the waveform ([\d.]+) ns\)", msg)
    assert m, msg
    assert Path(m.group(1)).name == "deck.sp" and Path(m.group(1)).is_file(), msg
    reached, by, end = float(m.group(2)), float(m.group(3)), float(m.group(4))
    assert 0.9 < reached < 1.8  # moved, but not to the trip point
    assert by == pytest.approx(end, rel=1e-2)  # still falling when the run ended
    assert 0.5 < end < 5
