"""Runs you can trust: the cache key covers every file a deck reads, damaged entries are
rebuilt, concurrent runs share a cache safely (Ctrl-C and SIGKILL: test_interrupts.py)."""
from __future__ import annotations

import dataclasses
import json
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import arc_tasks
from benchwire.characterize.tasks import run_task
from benchwire.errors import CheckError, SpiceError
from benchwire.measure import Edge
from benchwire.pool import Progress, default_workers, run_pool
from benchwire.fsutil import sha256_of
from benchwire.spice.runner import (SpiceResult, cache_key, deck_inputs, ngspice_version, parse_wrdata, run_deck,
                                    snapshot_inputs)
from faults import scale_length, scaled_length_models
from conftest import make_scratch, run_to_end, wait_polls

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch) -> Path:
    """An empty ngspice cache for this test only (also seen by subprocesses)."""
    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    return cache


@pytest.fixture(scope="module")
def cond(kit):
    return conditions(kit)[1]


@pytest.fixture(scope="module")
def long_cond(kit, cond):
    """``cond`` with a model subset of the tests' own that also keeps the bins of every length doubled,
    for the netlist copies whose pull-down length a test doubles (benchwire's subset has none)."""
    return dataclasses.replace(cond, models=scaled_length_models(kit, 2.0, cond.models.corner))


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


def test_edited_netlist_is_run_again_not_taken_from_cache(fresh_cache, long_cond, tmp_path, root):
    """Stale-cache case: the same netlist path with new contents gives new results."""
    cond = long_cond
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


# ------------------------------------------------------------------ what ngspice reads is what was hashed


class _Swapper(threading.Thread):
    """Replace ``path`` by each text of ``texts`` in turn (atomically) until stopped; counts by swaps."""

    def __init__(self, path: Path, texts: list[str], pause: float = 0.02):
        super().__init__(daemon=True)
        self.path, self.texts, self.pause = path, texts, pause
        self.done = threading.Event()
        self.swaps = 0

    def run(self):
        while not self.done.is_set():
            self.swaps += 1
            tmp = self.path.with_name(f".swap{self.swaps}")
            tmp.write_text(self.texts[self.swaps % len(self.texts)])
            os.replace(tmp, self.path)
            self.done.wait(self.pause)


def _values(points) -> list[tuple[float, float]]:
    return [(p.delay, p.transition) for p in points]


def test_netlist_swapped_mid_run_leaves_every_entry_true_to_its_key(fresh_cache, long_cond, tmp_path, root,
                                                                    monkeypatch):
    """Cache-poisoning case: a netlist replaced again and again while a pool runs on it.

    Every result is the one its netlist version gives alone, and afterwards every cached
    entry, looked up with either version in place, holds that version's own values.
    """
    good = BW_INV_1.netlist(root, "rc").read_text()
    slow = scale_length(good, "sky130_fd_pr__nfet_01v8", 2.0)
    netlist = tmp_path / "bw_inv_1.rc.spice"
    netlist.write_text(good)
    tasks = arc_tasks(BW_INV_1, BW_INV_1.arcs[0], netlist, [20e-12, 80e-12, 300e-12],
                      [1e-15, 3e-15, 10e-15, 30e-15], long_cond)
    swapper = _Swapper(netlist, [good, slow])
    swapper.start()
    try:
        mixed = _values(run_pool(run_task, tasks, workers=2))
    finally:
        swapper.done.set()
        swapper.join()
    assert swapper.swaps > 5, "the netlist was replaced many times during the runs"
    alone = {}
    for label, text in (("good", good), ("slow", slow)):
        netlist.write_text(text)
        monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / f"cache-{label}"))
        alone[label] = _values(run_pool(run_task, tasks, workers=2))
    falls = [i for i, t in enumerate(tasks) if t.out_edge is Edge.FALL]
    assert all(alone["slow"][i][0] > 1.15 * alone["good"][i][0] for i in falls), "the versions differ by value"
    for i, got in enumerate(mixed):
        assert got in (alone["good"][i], alone["slow"][i]), f"{tasks[i].name}: {got} is neither version's"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(fresh_cache))
    for label, text in (("good", good), ("slow", slow)):
        netlist.write_text(text)
        again = [run_task(t) for t in tasks]
        assert _values(again) == alone[label], f"a cached entry for the {label} netlist holds other values"
    assert len(entries(fresh_cache)) == 2 * len(tasks), "one entry per task and version, nothing else"


def test_netlist_changed_between_runs_of_one_characterisation_is_an_error(fresh_cache, kit, root, tmp_path,
                                                                         monkeypatch):
    """Mixed-table case: half of a cell's runs read one netlist, half another; no table is made."""
    import benchwire.characterize.flow as flow

    good = BW_INV_1.netlist(root, "rc").read_text()
    netlist = tmp_path / "bw_inv_1.rc.spice"
    netlist.write_text(good)
    real_pool = flow.run_pool

    def pool_with_a_save_halfway(fn, tasks, workers, label):
        half = len(tasks) // 2
        first = real_pool(fn, tasks[:half], workers, label)
        # an editor saves the netlist (a parasitic capacitor changed) while the runs go on
        netlist.write_text(good.replace("C11 VNB Y 0.09972f", "C11 VNB Y 0.19972f"))
        return first + real_pool(fn, tasks[half:], workers, label)

    monkeypatch.setattr(flow, "run_pool", pool_with_a_save_halfway)
    with pytest.raises(CheckError) as err:
        flow.characterize_cells(kit, [BW_INV_1], root, netlists={"bw_inv_1": netlist}, workers=2)
    msg = str(err.value)
    assert msg.startswith(f"{netlist}: changed during characterisation: ")
    n = int(re.search(r"(\d+) of (\d+) runs", msg).group(1))
    total = int(re.search(r"(\d+) of (\d+) runs", msg).group(2))
    assert n == total - total // 2, msg


def test_same_netlist_check_names_the_versions():
    from benchwire.characterize.flow import same_netlist

    class P:
        def __init__(self, sha):
            self.netlist_sha = sha

    same_netlist(Path("n.spice"), "a" * 64, [P("a" * 64)] * 3)
    with pytest.raises(CheckError, match=r"n\.spice: changed during characterisation: 1 of 3 runs read another "
                                         r"version \(sha256 bbbbbbbbbbbb, not aaaaaaaaaaaa\)"):
        same_netlist(Path("n.spice"), "a" * 64, [P("a" * 64), P("b" * 64), P("a" * 64)])


def test_every_entry_runs_again_alone_and_gives_its_values(fresh_cache, cond, root, tmp_path):
    """An entry holds the deck and the snapshots it read: rerun in a copy, it gives the same waves."""
    run_task(one_task(BW_INV_1.netlist(root, "rc"), cond))
    (record,) = entries(fresh_cache)
    entry = record.parent
    meta = json.loads(record.read_text())
    named = {Path(p).name for p, _, _ in meta["inputs"]}
    assert "bw_inv_1.rc.spice" in named and "fets.spice" in named
    copy = tmp_path / "copy"
    copy.mkdir()
    for f in entry.iterdir():
        if f.name not in ("waves.npz", "result.json", "output.txt"):
            (copy / f.name).write_bytes(f.read_bytes())
    for path, name, digest in meta["inputs"]:
        data = (copy / name).read_bytes()
        assert sha256_of(data) == digest, f"snapshot {name} of {path} is what was hashed"
        assert digest.startswith(name.split("-")[0])
    out = run_to_end(["ngspice", "-b", "deck.sp"], cwd=copy, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-500:] + out.stderr[-500:]
    again = parse_wrdata(copy / "waves.txt")
    with np.load(entry / "waves.npz") as z:
        assert sorted(z.files) == sorted(again)
        for k in z.files:
            assert np.array_equal(z[k], again[k]), k


def test_key_does_not_depend_on_where_the_files_lie(tmp_path):
    """The same contents in another folder give the same key; one changed byte gives another."""
    keys = []
    for where, text in (("a", "R1 a 0 1k\n"), ("b b", "R1 a 0 1k\n"), ("c", "R1 a 0 2k\n")):
        net = tmp_path / where / "r.spice"
        net.parent.mkdir()
        net.write_text(text)
        deck, inputs = snapshot_inputs(f'* t\n.include "{net}"\n.end\n')
        assert f'.include "{inputs[0].name}"' in deck
        keys.append(cache_key(deck, inputs, "ngspice-x"))
    assert keys[0] == keys[1] != keys[2]


def test_same_netlist_in_another_checkout_is_a_cache_hit_naming_its_own_path(fresh_cache, cond, root, tmp_path):
    """The key holds contents, not places: a second checkout's identical netlist reuses the entry, and the
    result names the netlist this deck read."""
    points = []
    for where in ("one", "two"):
        net = tmp_path / where / "bw_inv_1.rc.spice"
        net.parent.mkdir()
        net.write_text(BW_INV_1.netlist(root, "rc").read_text())
        points.append(run_task(one_task(net, cond)))
    first, second = points
    assert not first.cached and second.cached
    assert (second.delay, second.netlist_sha) == (first.delay, first.netlist_sha)
    assert second.netlist_sha == sha256_of((tmp_path / "two" / "bw_inv_1.rc.spice").read_bytes())


def test_deck_and_cache_in_folders_with_spaces(tmp_path, monkeypatch):
    """Paths with spaces: the include is quoted, the cache folder may hold a space."""
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "my cache"))
    net = tmp_path / "my cells" / "div.spice"
    net.parent.mkdir()
    net.write_text(".subckt div a m\nR1 a m 1k\nR2 m 0 3k\n.ends\n")
    deck = (f'* divider\n.include "{net}"\nV1 a 0 2\nX1 a m div\n.op\n.control\nset num_threads=1\nrun\n'
            "let vm = v(m)\nprint vm\nquit\n.endc\n.end\n")
    res = run_deck(deck, "divider")
    assert res.measures["vm"] == pytest.approx(1.5)
    assert (tmp_path / "my cache" / "ngspice").is_dir()
    assert res.digest_of(net) == sha256_of(net.read_bytes())


def test_include_cycle_is_an_error_naming_the_file(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(f'.include "{b}"\n')
    b.write_text(f'.include "{a}"\n')
    with pytest.raises(SpiceError, match=r"include cycle through .*a\.spice"):
        snapshot_inputs(f'* t\n.include "{a}"\n')


def _fake_ngspice(bin_dir: Path, waves: bytes) -> None:
    """An ``ngspice`` that prints its version, writes ``waves`` as waves.txt and exits 0."""
    bin_dir.mkdir()
    (bin_dir / "waves").write_bytes(waves)
    exe = bin_dir / "ngspice"
    exe.write_text(f"#!/bin/sh\nif [ \"$1\" = -v ]; then echo 'ngspice-45 fake'; exit 0; fi\n"
                   f"cp '{bin_dir / 'waves'}' waves.txt\nexit 0\n")
    exe.chmod(0o755)


def test_ngspice_output_cut_short_is_reported_as_such(tmp_path, monkeypatch, fresh_cache):
    """Disk-full case: ngspice's waveform file ends mid-line; the error says cut short, names the file."""
    _fake_ngspice(tmp_path / "bin", b"time v(y)\n0 0\n1e-12 0.1\n2e-12 0.")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    ngspice_version.cache_clear()
    try:
        with pytest.raises(SpiceError) as err:
            run_deck("* t\n.end\n", "cut")
    finally:
        ngspice_version.cache_clear()
    msg = str(err.value)
    assert "waves.txt: ngspice output cut short" in msg and "disk full?" in msg and "deck kept at" in msg
    assert "\n" not in msg


def test_a_measure_ngspice_did_not_report_is_an_error_naming_the_deck():
    res = SpiceResult(name="inv point", folder=Path("/x"), measures={"tpd": 1e-11})
    assert res.measures["tpd"] == 1e-11
    with pytest.raises(SpiceError, match=r"deck inv point: ngspice reported no 'tr' \(reported: tpd\)"):
        res.measures["tr"]


# ------------------------------------------------------------------ concurrency


def started_together(cmds: list[list[str]]) -> list[tuple[int, str, str]]:
    """Start every command at once, wait for each by bounded polls: (status, stdout, stderr) each."""
    files = [(tempfile.TemporaryFile("w+"), tempfile.TemporaryFile("w+")) for _ in cmds]
    procs = [subprocess.Popen(c, stdout=o, stderr=e, text=True) for c, (o, e) in zip(cmds, files)]
    try:
        status = [wait_polls(p) for p in procs]
    finally:
        for p in procs:
            if p.poll() is None:
                p.kill()
                p.wait()
    outs = []
    for st, (o, e) in zip(status, files):
        assert st is not None, "a command was still running after its polls"
        o.seek(0)
        e.seek(0)
        outs.append((st, o.read(), e.read()))
        o.close()
        e.close()
    return outs


def test_two_runs_at_once_share_one_empty_cache(fresh_cache, root):
    """Concurrent-run case: both end correctly with the same values, every entry complete."""
    cmd = [sys.executable, str(CASES / "runs" / "small_tasks.py"), str(BW_INV_1.netlist(root, "rc")), "2"]
    outs = started_together([cmd, cmd])
    for status, out, err in outs:
        assert status == 0, err
    first, second = (json.loads(out) for _, out, _ in outs)
    assert first == second and len(first) == 8
    assert len(entries(fresh_cache)) == 8
    assert not list((fresh_cache / "work").iterdir()), "no run folder is left behind"


def test_two_cli_invocations_at_once_each_get_their_own_run_folder(scratch, tmp_path):
    """Two ``benchwire sta`` at once in one checkout: both pass, in separate run folders."""
    outs = started_together([cli(scratch, "sta")] * 2)
    folders = []
    for status, out, err in outs:
        assert status == 0, err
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
    out = run_to_end([sys.executable, "-c", code], capture_output=True, text=True, check=True,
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


def cli(root: Path, *args: str) -> list[str]:
    return [sys.executable, "-m", "benchwire", "--root", str(root), *args]
