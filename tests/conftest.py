"""Shared fixtures: the checkout, the default kit, runs and scratch checkouts; no test leaves a
process behind, and every wait for a child process is a bounded count of polls."""
import ctypes
import os
import shutil
import signal
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np
import pytest

from benchwire.kit import load_kit
from benchwire.verify.compare import SEED

ROOT = Path(__file__).resolve().parents[1]

#: Longest pause of one poll of a child process (s): a poll ends as soon as the child does.
PAUSE = 0.1
#: Polls of a command run to its end before it is killed and the test fails (a count, not a time
#: limit: the heaviest command a test runs, the main job on a loaded 2-core machine, needs far fewer).
RUN_POLLS = 36_000
#: Polls of the processes a test started, after it, before those still running count as left behind,
#: and the pause between two (s).
LEFT_POLLS, LEFT_PAUSE = 100, 0.02


# ------------------------------------------------------------------ child processes


def _processes() -> dict[int, tuple[int, str, str]]:
    """Every process on the machine: pid -> (parent pid, state, start time in clock ticks)."""
    out = {}
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                fields = (d / "stat").read_text().rsplit(")", 1)[1].split()
            except (OSError, IndexError):
                continue
            out[int(d.name)] = (int(fields[1]), fields[0], fields[19])
    return out


def descendants(pid: int | None = None) -> dict[int, str]:
    """Live (not zombie) descendants of ``pid`` (this process by default): pid -> start time."""
    procs = _processes()
    kids: dict[int, list[int]] = {}
    for p, (ppid, _, _) in procs.items():
        kids.setdefault(ppid, []).append(p)
    found, todo = {}, list(kids.get(os.getpid() if pid is None else pid, ()))
    while todo:
        p = todo.pop()
        if procs[p][1] != "Z":
            found[p] = procs[p][2]
        todo.extend(kids.get(p, ()))
    return found


def _reap() -> None:
    """Reap this process's dead children that nobody waits for (orphans it adopted as subreaper)."""
    for p, (ppid, state, _) in _processes().items():
        if ppid == os.getpid() and state == "Z":
            try:
                os.waitpid(p, os.WNOHANG)
            except ChildProcessError:
                pass


def _command_line(pid: int) -> str:
    try:
        return Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
    except OSError:
        return "?"


def pytest_configure(config):
    """Adopt the orphans of every process a test starts (Linux's child subreaper), so none escapes the check."""
    try:
        ctypes.CDLL(None, use_errno=True).prctl(36, 1, 0, 0, 0)  # PR_SET_CHILD_SUBREAPER
    except (OSError, AttributeError):
        pass


@pytest.fixture(autouse=True)
def no_process_left():
    """Fail the test that leaves a process of its own running, after killing it (by process id).

    A process the test ended may be on its way out: it has :data:`LEFT_POLLS` polls to go.
    """
    before = descendants()
    yield

    def new() -> dict[int, str]:
        return {p: t for p, t in descendants().items() if before.get(p) != t}

    left = new()
    for _ in range(LEFT_POLLS):
        _reap()
        if not left:
            return
        time.sleep(LEFT_PAUSE)
        left = new()
    if not left:
        return
    names = {p: _command_line(p) for p in left}
    for p in left:
        try:
            os.kill(p, signal.SIGKILL)
        except ProcessLookupError:
            pass
    for _ in range(LEFT_POLLS):
        _reap()
        if not new():
            break
        time.sleep(LEFT_PAUSE)
    still = new()
    pytest.fail(f"the test left {len(left)} process(es) running, killed: "
                + "; ".join(f"{p} {names[p]}" for p in sorted(left))
                + (f"; still alive after {LEFT_POLLS} polls: {sorted(still)}" if still else ""), pytrace=False)


def wait_polls(proc: subprocess.Popen, polls: int = RUN_POLLS) -> int | None:
    """Wait for ``proc`` at most ``polls`` polls (each at most :data:`PAUSE`); its status, None while it runs."""
    for _ in range(polls):
        try:
            return proc.wait(PAUSE)
        except subprocess.TimeoutExpired:
            continue
    return proc.poll()


def run_to_end(cmd, polls: int = RUN_POLLS, *, capture_output: bool = False, text: bool = False,
               check: bool = False, **popen) -> subprocess.CompletedProcess:
    """``subprocess.run`` whose wait is bounded by a count of polls: a command still running after
    ``polls`` polls is killed (and its process group, when it made one) and fails the test."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        if capture_output:
            popen.update(stdout=out, stderr=err)
        proc = subprocess.Popen(cmd, **popen)
        try:
            status = wait_polls(proc, polls)
        finally:
            if proc.poll() is None:
                if popen.get("start_new_session"):
                    os.killpg(proc.pid, signal.SIGKILL)
                proc.kill()
                proc.wait()
        if status is None:
            pytest.fail(f"{' '.join(map(str, cmd))}: still running after {polls} polls; killed", pytrace=False)
        outs = []
        for f in (out, err):
            f.seek(0)
            data = f.read()
            outs.append((data.decode(errors="replace") if text else data) if capture_output else None)
    done = subprocess.CompletedProcess(cmd, status, *outs)
    if check:
        done.check_returncode()
    return done


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def kit():
    return load_kit("sky130A")


@pytest.fixture(scope="session")
def make_run(kit):
    """A run of the stages on ``cells`` in the checkout ``root``, with its own run folder."""
    from benchwire.run import new_run

    def make(root, cells=("bw_inv_1",), jobs=None):
        return new_run(kit, tuple(cells), root, jobs)

    return make


def pending_figure(row: str, value: float, bar: float, ceiling: float, what: str = "figure") -> None:
    """Hold a measured figure that is the PENDING.md row ``row``: an expected failure, strictly.

    Fails when the row is not in PENDING.md, when ``value`` meets ``bar`` (the row must then
    go), and when it passes ``ceiling`` (a regression); otherwise an expected failure naming
    the row.
    """
    from benchwire.report import pending_rows

    if row not in pending_rows(ROOT):
        pytest.fail(f"PENDING.md has no row {row}, but {what} {value:.4g} is over its bar {bar:.4g}")
    if not value <= ceiling:
        pytest.fail(f"PENDING.md row {row}: {what} {value:.4g} regressed past the ceiling {ceiling:.4g}")
    if value <= bar:
        pytest.fail(f"PENDING.md row {row}: {what} {value:.4g} meets the bar {bar:.4g}; remove the row")
    pytest.xfail(f"PENDING.md row {row}: {what} {value:.4g} over the bar {bar:.4g}, "
                 f"within the ceiling {ceiling:.4g}")


def make_scratch(dest: Path, root: Path = ROOT) -> Path:
    """A scratch checkout at ``dest``: cells/ and liberty/ copied, PENDING.md and a pyproject.toml."""
    dest.mkdir(parents=True)
    shutil.copytree(root / "cells", dest / "cells")
    shutil.copytree(root / "liberty", dest / "liberty")
    shutil.copyfile(root / "PENDING.md", dest / "PENDING.md")
    (dest / "pyproject.toml").write_text("")
    return dest


def result_from_liberty(lib: Path, name: str):
    """A characterisation result (:class:`benchwire.characterize.result.CellResult`) holding the tables,
    pin capacitances and area of cell ``name`` in the Liberty ``lib``: the liberty writer makes the
    same cell group of it, value for value (no simulator runs)."""
    import re

    from benchwire.cells import get_cell
    from benchwire.characterize.result import ArcResult, CellResult
    from benchwire.liberty.reader import arc_selector, cell_text, read_arc_tables, read_pin_caps

    cell = get_cell(name)
    arcs = []
    for a in cell.arcs:
        tab = read_arc_tables(lib, name, a.related_pin, a.pin, **arc_selector(a))
        arcs.append(ArcResult(a, {k: v for k, v in tab.items() if k not in ("timing_sense", "timing_type", "when")}))
    area = float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", cell_text(lib, name)).group(1))
    prov = {"models": "the committed Liberty's tables", "corner": "tt_025C_1v80", "simulator": "ngspice-45",
            "netlists": "Magic-extracted with parasitic capacitance (.rc.spice)"}
    return CellResult(cell, str(cell.netlist(ROOT, "rc").relative_to(ROOT)), area, read_pin_caps(lib, name), arcs,
                      prov)


def write_results(checkout: Path, cells: tuple[str, ...], lib: Path | None = None) -> dict[str, Path]:
    """Characterisation results of ``cells`` in ``checkout`` (``runs/sky130A/tt_025C_1v80/<cell>.json``)
    made from the Liberty ``lib`` (by default the checkout's own); cell -> result file."""
    from benchwire.characterize.stage import result_path

    lib = lib or checkout / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib"
    return {name: result_from_liberty(lib, name).save(result_path(checkout, "sky130A", "tt_025C_1v80", name))
            for name in cells}


@pytest.fixture
def scratch(tmp_path) -> Path:
    """A scratch checkout of this test's own, in which the command line may write."""
    return make_scratch(tmp_path / "checkout")


@pytest.fixture(scope="session")
def library(kit, tmp_path_factory):
    """Every cell characterised afresh from its extracted netlist (one flat pool), and the Liberty
    written from those results in a temp folder: (results by cell name, Liberty path)."""
    from benchwire.cells import CELLS
    from benchwire.characterize.flow import characterize_cells
    from benchwire.liberty.stage import build_liberty

    results = characterize_cells(kit, list(CELLS.values()), ROOT)
    lib = build_liberty(kit, results, tmp_path_factory.mktemp("library") / "fresh.lib")
    return {r.cell.name: r for r in results}, lib


@pytest.fixture(scope="session")
def verified(kit, library, tmp_path_factory):
    """Verify results of the fresh library, computed once per cell on first use."""
    from benchwire.cells import get_cell
    from benchwire.verify.stage import verify_cell

    done: dict = {}
    plots = tmp_path_factory.mktemp("plots")

    def get(name: str):
        if name not in done:
            done[name] = verify_cell(kit, get_cell(name), ROOT, library[1], plot=plots / f"peer_{name}.png")
        return done[name]

    return get


@pytest.fixture(scope="session")
def planted(kit, library, tmp_path_factory):
    """``planted(cell, fault, mutate)``: verify_cell of ``cell`` on a copy of the fresh Liberty whose text
    ``mutate`` changed (the copy is named ``<fault>.lib``, so errors name the fault)."""
    from benchwire.cells import get_cell
    from benchwire.verify.stage import verify_cell

    folder = tmp_path_factory.mktemp("planted")
    text = library[1].read_text()

    def run(cell: str, fault: str, mutate):
        path = folder / f"{fault}.lib"
        path.write_text(mutate(text))
        return verify_cell(kit, get_cell(cell), ROOT, path)

    return run


def held_out_points(index_1, index_2, n: int, seed: int = SEED) -> list[tuple[float, float]]:
    """``n`` (transition, load) points drawn log-uniformly strictly inside the grid, one seed for every
    arc (the held-out scheme verify used before it checked every grid cell; the tests still draw
    their few direct runs with it).

    Points closer than 5 % (in log) to a grid line on both axes are redrawn, so
    no point coincides with a characterised one. The draw count is bounded.
    """
    i1, i2 = np.log(np.asarray(index_1, float)), np.log(np.asarray(index_2, float))
    rng = np.random.default_rng(seed)
    out: list[tuple[float, float]] = []
    for _ in range(100 * n):
        if len(out) == n:
            break
        x1, x2 = rng.uniform(i1[0], i1[-1]), rng.uniform(i2[0], i2[-1])
        d1 = np.min(np.abs(i1 - x1)) / np.min(np.diff(i1))
        d2 = np.min(np.abs(i2 - x2)) / np.min(np.diff(i2))
        if d1 < 0.05 and d2 < 0.05:
            continue
        out.append((float(np.exp(x1)), float(np.exp(x2))))
    if len(out) < n:
        raise ValueError(f"could not draw {n} held-out points")
    return out
