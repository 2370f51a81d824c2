"""Runs you can trust: the cache key covers every file a deck reads, damaged entries are
rebuilt, concurrent runs share a cache safely, and Ctrl-C or SIGKILL leave nothing behind."""
from __future__ import annotations

import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import arc_tasks
from benchwire.characterize.tasks import run_task
from benchwire.errors import SpiceError
from benchwire.measure import Edge
from benchwire.pool import Progress, default_workers, run_pool
from benchwire.spice.runner import deck_inputs
from benchwire.verify.faults import scale_length
from conftest import make_scratch

CASES = Path(__file__).parent / "cases"
#: Bounded polls (count, not seconds) and the pause between two of them (s).
POLLS, PAUSE = 300, 0.1


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch) -> Path:
    """An empty ngspice cache for this test only (also seen by subprocesses)."""
    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    return cache


@pytest.fixture(scope="module")
def cond(kit):
    return conditions(kit)[1]


def one_task(netlist: Path, cond, in_edge: Edge = Edge.RISE):
    """One point of bw_inv_1's A->Y arc (input rising unless told, so the output falls)."""
    tasks = arc_tasks(BW_INV_1, BW_INV_1.arcs[0], netlist, [50e-12], [5e-15], cond)
    return next(t for t in tasks if t.in_edge is in_edge)


def entries(cache: Path) -> list[Path]:
    """Published entries of an ngspice cache."""
    return sorted((cache / "ngspice").glob("*/*/result.json"))


# ------------------------------------------------------------------ cache key


def test_deck_inputs_follow_includes_recursively(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("R1 a b 1k\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f".include inner.spice\n.lib '{tmp_path}/lib.spice' tt\n")
    (tmp_path / "lib.spice").write_text(".lib tt\n.endl tt\n")
    found = [p for p, _ in deck_inputs(f"* deck\n.include {outer}\n")]
    assert found == sorted([inner, outer, tmp_path / "lib.spice"])


def test_deck_with_missing_include_names_it(tmp_path):
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "gone.spice"))):
        deck_inputs(f".include {tmp_path / 'gone.spice'}\n", "deck x")


def test_edited_netlist_is_run_again_not_taken_from_cache(fresh_cache, cond, tmp_path, root):
    """Stale-cache case: the same netlist path with new contents gives new results."""
    netlist = tmp_path / "bw_inv_1.rc.spice"
    original = BW_INV_1.netlist(root, "rc").read_text()
    netlist.write_text(original)
    first = run_task(one_task(netlist, cond))
    assert not first.cached
    netlist.write_text(scale_length(original, "sky130_fd_pr__nfet_01v8", 2.0))
    longer = run_task(one_task(netlist, cond))
    assert not longer.cached
    assert longer.delay > 1.15 * first.delay, "doubled pull-down length must slow the falling output"
    netlist.write_text(original)
    back = run_task(one_task(netlist, cond))
    assert back.cached and back.delay == first.delay


def test_garbage_line_is_reported_against_the_netlist_that_holds_it(fresh_cache, cond):
    netlist = CASES / "errors" / "garbage_device.rc.spice"
    line = next(i for i, ln in enumerate(netlist.read_text().splitlines(), 1) if ln.startswith("Xjunk"))
    with pytest.raises(SpiceError) as err:
        run_task(one_task(netlist, cond))
    msg = str(err.value)
    assert msg.startswith(f"{netlist}:{line}: ngspice:"), msg
    assert "no_such_device_model" in msg and "deck kept at" in msg
    kept = Path(msg.split("deck kept at ")[1].rstrip("]"))
    assert kept.is_file() and str(netlist) in kept.read_text()


@pytest.mark.parametrize("damage", ["truncate waves", "delete waves", "garbage record", "empty record"])
def test_damaged_cache_entry_is_detected_and_rebuilt(fresh_cache, cond, root, capfd, damage):
    netlist = BW_INV_1.netlist(root, "rc")
    good = run_task(one_task(netlist, cond))
    (entry,) = [p.parent for p in entries(fresh_cache)]
    waves, record = entry / "waves.npz", entry / "result.json"
    if damage == "truncate waves":
        waves.write_bytes(waves.read_bytes()[: waves.stat().st_size // 2])
    elif damage == "delete waves":
        waves.unlink()
    elif damage == "garbage record":
        record.write_text('{"key": "x", "measures": {')
    else:
        record.write_text("")
    capfd.readouterr()
    again = run_task(one_task(netlist, cond))
    err = capfd.readouterr().err
    assert f"cache entry {entry} is damaged" in err
    assert not again.cached and again.delay == good.delay and again.transition == good.transition
    assert run_task(one_task(netlist, cond)).cached, "the rebuilt entry is used next time"


# ------------------------------------------------------------------ concurrency


def test_two_runs_at_once_share_one_empty_cache(fresh_cache, root):
    """Concurrent-run case: both end correctly with the same values, every entry complete."""
    cmd = [sys.executable, str(CASES / "runs" / "small_tasks.py"), str(BW_INV_1.netlist(root, "rc")), "2"]
    procs = [subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outs = [p.communicate() for p in procs]
    for p, (out, err) in zip(procs, outs):
        assert p.returncode == 0, err
    first, second = (json.loads(out) for out, _ in outs)
    assert first == second and len(first) == 8
    assert len(entries(fresh_cache)) == 8
    assert not list((fresh_cache / "work").iterdir()), "no run folder is left behind"


def test_two_cli_invocations_at_once_each_get_their_own_run_folder(scratch, tmp_path):
    """Two ``benchwire sta`` at once in one checkout: both pass, in separate run folders."""
    procs = [subprocess.Popen(cli(scratch, "sta"), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for _ in range(2)]
    outs = [p.communicate() for p in procs]
    folders = []
    for p, (out, err) in zip(procs, outs):
        assert p.returncode == 0, err
        folders.append(re.search(r"run folder (\S+);", out).group(1))
        assert "written and read back" in out
    assert folders[0] != folders[1]
    for f in folders:
        assert (scratch / f / "sta" / "bw_inv_1_x5" / "ring5_open.sdf").is_file()


# ------------------------------------------------------------------ pool


def _fail_on_three(args):
    i, marks = args
    Path(marks, f"{i}").write_text("ran")
    if i == 3:
        raise ValueError("task 3 fails")
    time.sleep(0.2)
    return i


def test_first_failure_stops_the_pool(tmp_path):
    with pytest.raises(ValueError, match="task 3 fails"):
        run_pool(_fail_on_three, [(i, str(tmp_path)) for i in range(40)], workers=2)
    assert len(list(tmp_path.iterdir())) < 40, "queued tasks were cancelled"


def _square(x):
    return x * x


def test_pool_keeps_task_order():
    assert run_pool(_square, range(20), workers=3) == [x * x for x in range(20)]
    assert run_pool(_square, range(5), workers=1) == [x * x for x in range(5)]


def test_default_workers_follow_affinity_and_env(monkeypatch):
    monkeypatch.delenv("BENCHWIRE_JOBS", raising=False)
    code = "from benchwire.pool import default_workers; print(default_workers())"
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                         preexec_fn=lambda: os.sched_setaffinity(0, {0}))
    assert out.stdout.strip() == "1"
    monkeypatch.setenv("BENCHWIRE_JOBS", "3")
    assert default_workers() == 3
    monkeypatch.setenv("BENCHWIRE_JOBS", "many")
    with pytest.raises(Exception, match="BENCHWIRE_JOBS='many'"):
        default_workers()


class _Tty:
    def __init__(self):
        self.text = ""

    def write(self, s):
        self.text += s

    def flush(self):
        pass

    def isatty(self):
        return True


def test_progress_plain_lines_and_terminal_line():
    import io

    plain = io.StringIO()
    p = Progress("job", 100, plain)
    for i in range(100):
        p.step(type("R", (), {"cached": i < 40})())
    p.close()
    lines = plain.getvalue().splitlines()
    assert len(lines) == 10 and lines[-1].startswith("job: 100/100 runs (40 from cache), ")
    small = io.StringIO()
    p = Progress("few", 4, small)
    for _ in range(4):
        p.step(None)
    assert small.getvalue().splitlines() == [small.getvalue().splitlines()[-1]]
    tty = _Tty()
    p = Progress("t", 3, tty)
    for _ in range(3):
        p.step(None)
    p.close()
    assert tty.text.count("\r") == 3 and tty.text.endswith("\n") and tty.text.count("\n") == 1


# ------------------------------------------------------------------ interrupts


def cli(root: Path, *args: str) -> list[str]:
    return [sys.executable, "-m", "benchwire.cli", "--root", str(root), *args]


def alive(pid: int) -> bool:
    """True while ``pid`` exists and is not a zombie."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def in_session(sid: int) -> list[int]:
    """Live processes of session ``sid``."""
    out = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                fields = (d / "stat").read_text().rsplit(")", 1)[1].split()
            except (OSError, IndexError):
                continue
            if int(fields[3]) == sid and fields[0] != "Z":
                out.append(int(d.name))
    return out


def start_characterize(scratch: Path, cache: Path, err: Path) -> subprocess.Popen:
    """``benchwire characterize --jobs 2`` in its own session, after its first cache entries appear."""
    with open(err, "w") as fh:
        proc = subprocess.Popen(cli(scratch, "characterize", "--jobs", "2", "--cell", "bw_inv_1"),
                                stdout=subprocess.DEVNULL,
                                stderr=fh, start_new_session=True)
    try:
        for _ in range(2 * POLLS):  # start-up is slow on a loaded machine: wait for workers and results
            if (len(entries(cache)) >= 4 and len(in_session(proc.pid)) >= 3) or proc.poll() is not None:
                break
            time.sleep(PAUSE)
        assert proc.poll() is None, "characterisation ended before it could be interrupted"
        assert len(in_session(proc.pid)) >= 3, "parent and two workers"
    except BaseException:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()
        raise
    return proc


def wait_gone(pids, polls: int = 50) -> list[int]:
    for _ in range(polls):
        left = [p for p in pids if alive(p)]
        if not left:
            return []
        time.sleep(PAUSE)
    return left


def test_ctrl_c_stops_within_seconds_with_one_line_and_a_rerun_resumes(fresh_cache, scratch, tmp_path,
                                                                       monkeypatch):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "1797206400")
    err = tmp_path / "stderr.txt"
    proc = start_characterize(scratch, fresh_cache, err)
    os.killpg(proc.pid, signal.SIGINT)
    for _ in range(50):  # 5 s
        if proc.poll() is not None:
            break
        time.sleep(PAUSE)
    assert proc.poll() == 130, "Ctrl-C must end the run within a few seconds"
    assert wait_gone(in_session(proc.pid)) == []
    text = err.read_text()
    assert "Traceback" not in text
    lines = [ln for ln in text.splitlines() if " runs (" not in ln]
    assert lines == ["benchwire: interrupted in stage characterize; finished ngspice runs are cached, "
                     "run again to resume"]
    done_before = len(entries(fresh_cache))

    # The rerun takes what finished from the cache ...
    resumed = subprocess.run(cli(scratch, "characterize", "--jobs", "2", "--cell", "bw_inv_1"),
                             capture_output=True, text=True)
    assert resumed.returncode == 0, resumed.stderr
    cached = int(re.search(r"(\d+)/\1 runs \((\d+) from cache\)", resumed.stderr).group(2))
    assert cached >= done_before - 2 and cached >= 4
    assert subprocess.run(cli(scratch, "liberty", "--cell", "bw_inv_1"), capture_output=True).returncode == 0

    # ... and writes byte for byte what an uninterrupted run on an empty cache writes.
    other = make_scratch(tmp_path / "uninterrupted")
    env = {**os.environ, "BENCHWIRE_CACHE": str(tmp_path / "cache2")}
    for stage in ("characterize", "liberty"):
        assert subprocess.run(cli(other, stage, "--cell", "bw_inv_1"), env=env, capture_output=True).returncode == 0
    for rel in ("runs/sky130A/tt_025C_1v80/bw_inv_1.json", "liberty/benchwire_sky130A_tt_025C_1v80.lib"):
        assert (scratch / rel).read_bytes() == (other / rel).read_bytes(), rel


def test_sigkill_of_the_parent_leaves_no_worker_or_ngspice(fresh_cache, scratch, tmp_path):
    proc = start_characterize(scratch, fresh_cache, tmp_path / "stderr.txt")
    children = [p for p in in_session(proc.pid) if p != proc.pid]
    assert children
    os.kill(proc.pid, signal.SIGKILL)
    proc.wait()
    assert wait_gone(children) == [], "workers or ngspice outlived their parent"
    assert wait_gone(in_session(proc.pid)) == []
