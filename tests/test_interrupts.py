"""Ctrl-C and SIGTERM stop every run, wherever they come: with one line, status 130 and nothing left
running; a rerun resumes from the cache. SIGKILL leaves no worker or ngspice behind either.

Python drops a ``KeyboardInterrupt`` raised inside a fork hook or a finaliser, and a C extension
may turn one raised during its import into an ``ImportError``: the points below put the signal
exactly there (the k-th fork or import of the run, from inside the hook or the import system),
and at points reached by counting polls from outside, as a user's Ctrl-C comes.
"""
from __future__ import annotations

import json
import os
import re
import signal
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from conftest import PAUSE, make_scratch, run_to_end, wait_polls

CASES = Path(__file__).parent / "cases"
#: Polls of a run that was sent a stop signal before it counts as not stopping.
STOP_POLLS = 600
#: Polls waiting for a run's start (its handlers in place, its first results) on a loaded machine.
START_POLLS = 600
#: Polls waiting for benchwire's entry point to take the stop signals, and the pause between two (s).
ENTRY_POLLS, TICK = 6000, 0.01
#: The one line an interrupted run prints, before or during the stage.
LINE = "benchwire: interrupted{}; finished ngspice runs are cached, run again to resume"
LINES = {LINE.format(""), LINE.format(" in stage characterize")}
#: The session's ngspice cache ($BENCHWIRE_CACHE as this module was imported; None: the default).
SESSION_CACHE = os.environ.get("BENCHWIRE_CACHE")


def cli(root: Path, *args: str) -> list[str]:
    return [sys.executable, "-m", "benchwire", "--root", str(root), *args]


def entries(cache: Path) -> list[Path]:
    """Published entries of an ngspice cache."""
    return sorted((cache / "ngspice").glob("*/*/result.json"))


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


def wait_gone(pids, polls: int = STOP_POLLS) -> list[int]:
    """Wait until none of ``pids`` lives, at most ``polls`` polls; those still alive."""
    left = [p for p in pids if alive(p)]
    for _ in range(polls):
        if not left:
            break
        time.sleep(PAUSE)
        left = [p for p in left if alive(p)]
    return left


def default_stop_signals() -> None:
    """``preexec_fn`` of the runs below: SIGINT and SIGTERM at their defaults, whatever this process
    inherited (a shell starts a background job with SIGINT ignored, and benchwire keeps it so)."""
    for s in (signal.SIGINT, signal.SIGTERM):
        signal.signal(s, signal.SIG_DFL)


def kill_session(proc: subprocess.Popen) -> None:
    """Kill what is left of the session ``proc`` leads (by its process group), and reap ``proc``."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


def handles_stop_signals(pid: int) -> bool:
    """True once ``pid`` catches both SIGINT and SIGTERM (benchwire's entry point has run)."""
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return False
    caught = int(re.search(r"^SigCgt:\s*([0-9a-f]+)$", status, re.M).group(1), 16)
    return all(caught >> (s - 1) & 1 for s in (signal.SIGINT, signal.SIGTERM))


def stopped(proc: subprocess.Popen, err: Path) -> list[str]:
    """Wait (by polls) for a run sent a stop signal; check it ended with status 130, left nothing running
    in its session and printed no traceback; its lines on standard error but the progress lines."""
    try:
        status = wait_polls(proc, STOP_POLLS)
        assert status is not None, f"the run did not stop within {STOP_POLLS} polls"
        assert wait_gone(in_session(proc.pid)) == [], "a worker or ngspice outlived the run"
    finally:
        if proc.poll() is None or in_session(proc.pid):
            kill_session(proc)
    text = err.read_text()
    assert status == 130, f"status {status}: {text[-2000:]}"
    assert "Traceback" not in text and "Exception ignored" not in text, text[-2000:]
    return [ln for ln in text.splitlines() if " runs (" not in ln]


@pytest.fixture(scope="module")
def checkout(tmp_path_factory) -> Path:
    return make_scratch(tmp_path_factory.mktemp("interrupts") / "checkout")


def harness(checkout: Path, tmp: Path, kind: str, k: int, jobs: int) -> tuple[list[str], dict]:
    """Run ``characterize`` on bw_inv_1, on an empty cache, sending itself SIGINT at its k-th ``kind``
    event; its lines on standard error (but progress) and its counts of forks and imports."""
    err, counts = tmp / "stderr.txt", tmp / "counts.json"
    env = {**os.environ, "BENCHWIRE_CACHE": str(tmp / "cache")}
    with open(err, "w") as fh:
        proc = subprocess.Popen([sys.executable, str(CASES / "runs" / "interrupt_at.py"), kind, str(k), str(counts),
                                 "--", "--root", str(checkout), "characterize", "--jobs", str(jobs),
                                 "--cell", "bw_inv_1"],
                                env=env, stdout=subprocess.DEVNULL, stderr=fh, start_new_session=True,
                                preexec_fn=default_stop_signals)
    lines = stopped(proc, err)
    return lines, json.loads(counts.read_text())


#: (kind, k, jobs): the main process forks git (the scratch checkout is no git repository) and
#: ``ngspice -v`` before the stage, Magic (the RC check's fresh extraction), then ngspice for each run
#: at ``--jobs 1``, or the two pool workers at ``--jobs 2``.
FORK_POINTS = [("fork-after", k, 1) for k in (1, 2, 3, 4, 6, 9)] + [("fork-before", k, 1) for k in (2, 3, 7)] \
    + [("fork-after", 3, 2), ("fork-after", 4, 2), ("fork-before", 3, 2), ("fork-before", 4, 2)]


@pytest.mark.parametrize("kind, k, jobs", FORK_POINTS, ids=[f"{a}-{k}-jobs{j}" for a, k, j in FORK_POINTS])
def test_ctrl_c_inside_a_fork_hook_stops_the_run(checkout, tmp_path, kind, k, jobs):
    """The interrupt comes inside the k-th fork of the main process (git, ngspice, a pool worker)."""
    lines, counts = harness(checkout, tmp_path, kind, k, jobs)
    assert counts["fork"] >= k, f"the run forked {counts['fork']} times, never a {k}th"
    assert len(lines) == 1 and lines[0] in LINES, lines


@pytest.fixture(scope="module")
def imports_before_runs(checkout, tmp_path_factory) -> int:
    """How many modules the main process looks for before the stage's first tool run (Magic, for the RC
    check; stopped at that fork)."""
    lines, counts = harness(checkout, tmp_path_factory.mktemp("count"), "fork-after", 3, 1)
    assert lines == [LINE.format(" in stage characterize")]
    assert counts["import"] > 200, counts
    return counts["import"]


#: Where among the look-ups of modules before the stage's first tool run the interrupt comes (fraction).
IMPORT_POINTS = (0.0, 0.02, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0)


@pytest.mark.parametrize("where", IMPORT_POINTS)
def test_ctrl_c_during_an_import_stops_the_run(checkout, tmp_path, imports_before_runs, where):
    """The interrupt comes while a module is looked for: numpy's and the stage's, first to last."""
    k = max(1, round(where * imports_before_runs))
    lines, counts = harness(checkout, tmp_path, "import", k, 1)
    assert counts["import"] >= k
    assert len(lines) == 1 and lines[0] in LINES, lines


#: (polls after the entry point took the signals, signal, to the process group or the main process, jobs).
POLL_POINTS = [(0, "INT", "group", 1), (2, "INT", "group", 2), (5, "INT", "group", 1), (10, "INT", "group", 2),
               (20, "INT", "group", 1), (40, "INT", "group", 1), (40, "INT", "group", 2),
               (5, "TERM", "main", 1), (30, "TERM", "main", 2), (30, "INT", "main", 1), (30, "TERM", "group", 2)]


@pytest.mark.parametrize("polls, sig, to, jobs", POLL_POINTS,
                         ids=[f"{n}polls-SIG{s}-{t}-jobs{j}" for n, s, t, j in POLL_POINTS])
def test_a_stop_signal_after_some_polls_stops_the_run(checkout, tmp_path, monkeypatch, polls, sig, to, jobs):
    """A Ctrl-C (to the whole process group, as a terminal sends it) or a SIGTERM to benchwire alone,
    sent after a count of polls from the moment benchwire handles them: while it loads, checks the
    tools, starts the pool or runs ngspice; an empty cache, so that the run is still going."""
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    err = tmp_path / "stderr.txt"
    with open(err, "w") as fh:
        proc = subprocess.Popen(cli(checkout, "characterize", "--jobs", str(jobs), "--cell", "bw_inv_1"),
                                stdout=subprocess.DEVNULL, stderr=fh, start_new_session=True,
                                preexec_fn=default_stop_signals)
    try:
        for _ in range(ENTRY_POLLS):
            if handles_stop_signals(proc.pid) or proc.poll() is not None:
                break
            time.sleep(TICK)
        assert handles_stop_signals(proc.pid), "benchwire never took SIGINT and SIGTERM"
        for _ in range(polls):
            time.sleep(PAUSE)
        assert proc.poll() is None, "the run ended before the signal"
        number = getattr(signal, f"SIG{sig}")
        if to == "group":
            os.killpg(proc.pid, number)
        else:
            os.kill(proc.pid, number)
    except BaseException:
        kill_session(proc)
        raise
    lines = stopped(proc, err)
    assert len(lines) == 1 and lines[0] in LINES, lines


def start_characterize(scratch: Path, cache: Path, err: Path) -> subprocess.Popen:
    """``benchwire characterize --jobs 2`` in its own session, after its first cache entries appear."""
    with open(err, "w") as fh:
        proc = subprocess.Popen(cli(scratch, "characterize", "--jobs", "2", "--cell", "bw_inv_1"),
                                stdout=subprocess.DEVNULL, stderr=fh, start_new_session=True,
                                preexec_fn=default_stop_signals)
    try:
        for _ in range(START_POLLS):  # start-up is slow on a loaded machine: wait for workers and results
            if (len(entries(cache)) >= 4 and len(in_session(proc.pid)) >= 3) or proc.poll() is not None:
                break
            time.sleep(PAUSE)
        assert proc.poll() is None, "characterisation ended before it could be interrupted"
        assert len(in_session(proc.pid)) >= 3, "parent and two workers"
    except BaseException:
        kill_session(proc)
        raise
    return proc


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch) -> Path:
    """An empty ngspice cache for this test only (also seen by subprocesses)."""
    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    return cache


def test_ctrl_c_stops_with_one_line_and_a_rerun_resumes(fresh_cache, scratch, tmp_path, monkeypatch):
    monkeypatch.setenv("SOURCE_DATE_EPOCH", "1797206400")
    err = tmp_path / "stderr.txt"
    proc = start_characterize(scratch, fresh_cache, err)
    os.killpg(proc.pid, signal.SIGINT)
    assert stopped(proc, err) == [LINE.format(" in stage characterize")]
    done_before = len(entries(fresh_cache))

    # The rerun takes what finished from the cache ...
    resumed = run_to_end(cli(scratch, "characterize", "--jobs", "2", "--cell", "bw_inv_1"),
                         capture_output=True, text=True)
    assert resumed.returncode == 0, resumed.stderr
    cached = int(re.search(r"(\d+)/\1 runs \((\d+) from cache\)", resumed.stderr).group(2))
    assert cached >= done_before - 2 and cached >= 4
    judge_and_write(scratch)

    # ... and writes byte for byte what an uninterrupted run on an empty cache writes.
    other = make_scratch(tmp_path / "uninterrupted")
    env = {**os.environ, "BENCHWIRE_CACHE": str(tmp_path / "cache2")}
    assert run_to_end(cli(other, "characterize", "--cell", "bw_inv_1"), env=env, capture_output=True).returncode == 0
    judge_and_write(other)
    for rel in ("runs/sky130A/tt_025C_1v80/bw_inv_1.json", "liberty/benchwire_sky130A_tt_025C_1v80.lib"):
        assert (scratch / rel).read_bytes() == (other / rel).read_bytes(), rel


def judge_and_write(checkout: Path) -> None:
    """``verify`` (status 0, or 1 for a missed gate) and then ``liberty`` on bw_inv_1, with the session's
    ngspice cache (verify's runs are not what the interrupt test is about)."""
    env = {k: v for k, v in os.environ.items() if k != "BENCHWIRE_CACHE"}
    if SESSION_CACHE is not None:
        env["BENCHWIRE_CACHE"] = SESSION_CACHE
    assert run_to_end(cli(checkout, "verify", "--cell", "bw_inv_1"), env=env, capture_output=True).returncode in (0, 1)
    assert run_to_end(cli(checkout, "liberty", "--cell", "bw_inv_1"), env=env, capture_output=True).returncode == 0


def test_sigkill_of_the_parent_leaves_no_worker_or_ngspice(fresh_cache, scratch, tmp_path):
    proc = start_characterize(scratch, fresh_cache, tmp_path / "stderr.txt")
    children = [p for p in in_session(proc.pid) if p != proc.pid]
    assert children
    os.kill(proc.pid, signal.SIGKILL)
    proc.wait()
    assert wait_gone(children) == [], "workers or ngspice outlived their parent"
    assert wait_gone(in_session(proc.pid)) == []


# ------------------------------------------------------------------ the mechanism, in a process of its own


def python(code: str, tmp_path: Path) -> subprocess.CompletedProcess:
    return run_to_end([sys.executable, "-c", textwrap.dedent(code)], capture_output=True, text=True, cwd=tmp_path,
                      preexec_fn=default_stop_signals)


def test_an_interrupt_in_a_fork_hook_is_raised_once_the_tool_started_and_the_tool_is_killed(tmp_path):
    """Python drops a KeyboardInterrupt raised in a fork hook (the trap, shown with a plain Popen); a tool
    started by benchwire gets it raised after the fork, and is killed and reaped before it goes on."""
    out = python("""
        import os, signal, subprocess, sys
        from benchwire import interrupts, procs
        restore = interrupts.install()
        forks = []
        def hook():
            forks.append(1)
            os.kill(os.getpid(), signal.SIGINT)
        os.register_at_fork(after_in_parent=hook)
        plain = subprocess.Popen(["true"], preexec_fn=lambda: None)   # the trap: the interrupt is dropped
        plain.wait()
        print("plain: went on", interrupts.received())
        try:
            interrupts.check()
        except KeyboardInterrupt:
            print("plain: check raises")
        restore()
        interrupts.install()
        try:
            procs.start(["sleep", "600"])
            print("benchwire: went on")
        except KeyboardInterrupt:
            print("benchwire: interrupted")
        kids = [p for p in os.listdir("/proc") if p.isdigit() and
                open(f"/proc/{p}/stat").read().rsplit(")", 1)[1].split()[1] == str(os.getpid())]
        print("children", len(kids), "forks", len(forks))
    """, tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines() == ["plain: went on True", "plain: check raises", "benchwire: interrupted",
                                       "children 0 forks 2"]
    assert "Exception ignored" not in out.stderr


def test_an_interrupt_during_an_import_is_raised_after_it(tmp_path):
    """A module whose loading turns any exception into an ImportError (as a C extension may): interrupted
    during its import under ``held``, the import completes and the KeyboardInterrupt comes after it."""
    (tmp_path / "ext.py").write_text(textwrap.dedent("""
        import os, signal
        try:
            os.kill(os.getpid(), signal.SIGINT)
            value = sum(range(1000))
        except BaseException as exc:
            raise ImportError("ext failed to import") from None
    """))
    out = python("""
        import sys
        sys.path.insert(0, ".")
        from benchwire import interrupts
        interrupts.install()
        try:
            import ext
        except BaseException as exc:
            print("plain:", type(exc).__name__)
        sys.modules.pop("ext", None)
        try:
            with interrupts.held():
                import ext
        except BaseException as exc:
            print("held:", type(exc).__name__, "ext" in sys.modules)
    """, tmp_path)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines() == ["plain: ImportError", "held: KeyboardInterrupt True"]


# ------------------------------------------------------------------ the suite's own guard


def test_a_test_that_leaves_a_process_running_fails_and_the_process_is_killed(tmp_path):
    """The autouse fixture of conftest.py, run on a suite of its own: a test that leaves a child or an
    orphan (its parent gone, in a session of its own) running fails at teardown naming it, and it is
    killed; a test that leaves nothing passes."""
    suite = tmp_path / "suite"
    suite.mkdir()
    (suite / "conftest.py").write_text((Path(__file__).parent / "conftest.py").read_text())
    pids = tmp_path / "pids"
    (suite / "test_leaky.py").write_text(textwrap.dedent(f"""
        import subprocess

        def keep(pid):
            with open({str(pids)!r}, "a") as fh:
                fh.write(f"{{pid}}\\n")

        def test_leaves_a_child():
            keep(subprocess.Popen(["sleep", "600"]).pid)

        def test_leaves_an_orphan_in_a_session_of_its_own():
            out = subprocess.run(["sh", "-c", "setsid sleep 601 >/dev/null 2>&1 & echo $!"],
                                 capture_output=True, text=True, check=True)
            keep(int(out.stdout))

        def test_ends_what_it_starts():
            proc = subprocess.Popen(["sleep", "602"])
            proc.kill()
            proc.wait()
    """))
    out = run_to_end([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", "-p", "no:randomly", str(suite)],
                     capture_output=True, text=True, cwd=suite)
    assert re.search(r"^3 passed, 2 errors in ", out.stdout.splitlines()[-1].strip("= ")), out.stdout[-3000:]
    for test, sleeper in (("test_leaves_a_child", 600), ("test_leaves_an_orphan_in_a_session_of_its_own", 601)):
        assert f"ERROR at teardown of {test} " in out.stdout, out.stdout[-3000:]
        assert re.search(rf"the test left 1 process\(es\) running, killed: \d+ sleep {sleeper}\n", out.stdout)
    assert "test_ends_what_it_starts" not in out.stdout and "sleep 602" not in out.stdout
    left = [int(p) for p in pids.read_text().split()]
    assert len(left) == 2 and not any(alive(p) for p in left)
