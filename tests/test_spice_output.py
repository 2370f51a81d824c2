"""A run whose ngspice wrote less than its deck asks for is an error naming the deck, never cached;
a cached entry lacking it is run again. ngspice can exit 0 having written nothing.

The decks are real (tests/cases/spice/rc_wave.sp, a bw_inv_1 arc deck); a fake ``ngspice`` on PATH
answers ``-v`` as the real one (so the cache key is the real run's) and then writes nothing, fewer
rows or fewer columns.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from io import BytesIO
from pathlib import Path

import numpy as np
import pytest

from benchwire.errors import SpiceError
from benchwire.fsutil import sha256_of
from benchwire.spice import runner
from benchwire.spice.expect import expected_output, shortfall, spice_number, sweep_points
from benchwire.spice.runner import run_deck
from conftest import run_to_end

CASES = Path(__file__).parent / "cases" / "spice"
RC_DECK = (CASES / "rc_wave.sp").read_text()


# ------------------------------------------------------------------ what a deck asks for (pure)


def test_spice_numbers_with_suffixes():
    assert spice_number("10p") == pytest.approx(1e-11)
    assert spice_number("2meg") == pytest.approx(2e6) and spice_number("5ns") == pytest.approx(5e-9)
    assert spice_number("1.5e-9") == 1.5e-9 and spice_number("-0.01") == -0.01
    assert spice_number("v(x)") is None and spice_number("{p}") is None


def test_dc_sweep_points_as_ngspice_counts_them():
    assert sweep_points(-0.01, 0.01, 0.000125) == 161
    assert sweep_points(0, 255, 1) == 256 and sweep_points(0.16, 0.44, 0.04) == 8
    assert sweep_points(0, 1, 0.3) == 4 and sweep_points(1, 0, -0.5) == 3


def test_rows_of_nested_and_appended_dc_sweeps():
    deck = ("* d\n.control\nset wr_singlescale\nset appendwrite\n"
            "dc vph 0 255 1 vamp 0.16 0.44 0.04\nwrdata waves.txt v(amp) v(ph) i(vmeas)\n"
            "alter vg dc = 1\ndc vph 0 255 1 vamp 0.16 0.44 0.04\nwrdata waves.txt v(amp) v(ph) i(vmeas)\n"
            ".endc\n")
    exp = expected_output(deck)
    assert exp.columns == ("v(amp)", "v(ph)", "i(vmeas)") and exp.rows == 2 * 256 * 8
    assert expected_output(deck.replace("set appendwrite\n", "")).rows == 256 * 8


def test_a_linearized_transient_fixes_its_rows_a_plain_one_its_end():
    deck = (".tran 3.90625e-09 3e-06 0 9.765625e-10\n.control\nrun\nlinearize v(d) i(vmeas)\n"
            "wrdata waves.txt v(d) i(vmeas)\n.endc\n")
    exp = expected_output(deck)
    assert exp.columns == ("time", "v(d)", "i(vmeas)") and exp.rows == 769
    plain = expected_output(RC_DECK)
    assert plain.rows is None and plain.blocks[-1].end_time == pytest.approx(100e-12)
    assert plain.measures == ("vend",)
    stopped = expected_output(RC_DECK.replace("run\n", "stop when time > 40p when v(out) > 0.9\nrun\n"))
    assert stopped.blocks[-1].end_time == pytest.approx(40e-12)


def test_printed_and_measured_names_are_asked_for():
    deck = (".meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n.control\nop\n"
            "let id_p1 = -i(vd)\nprint id_p1\nprint col v(x)\nmeas tran t2 when v(y)=0.5\n.endc\n")
    assert expected_output(deck).measures == ("tpd", "id_p1", "t2")


def waves(rows: int, columns=("time", "v(in)", "v(out)"), end: float = 100e-12) -> dict:
    return {c: (np.linspace(0.0, end, rows) if c == "time" else np.zeros(rows)) for c in columns}


@pytest.mark.parametrize("got, want", [
    (({}, {}), r"ngspice reported no vend \(1 of the 1 values the deck prints\)"),
    (({"vend": 1.0}, {}), r"ngspice wrote no data to waves.txt \(the deck writes time, v\(in\), v\(out\)\)"),
    (({"vend": 1.0}, waves(50, ("time", "v(in)"))), r"waves.txt lacks column\(s\) v\(out\) \(has time, v\(in\)\)"),
    (({"vend": 1.0}, waves(1)), r"waves.txt has 1 row\(s\), not a waveform"),
    (({"vend": 1.0}, waves(50, end=60e-12)), r"waves.txt ends at 6e-11 s, the deck runs to 1e-10 s"),
])
def test_what_an_output_lacks_is_named(got, want):
    assert re.fullmatch(want, shortfall(expected_output(RC_DECK), *got))
    assert shortfall(expected_output(RC_DECK), {"vend": 1.0}, waves(50)) is None


def test_fewer_or_more_rows_than_a_sweep_asks_for():
    exp = expected_output(".control\ndc vx -0.01 0.01 0.000125\nwrdata waves.txt v(x) i(ed)\n.endc\n")
    full = {"v-sweep": np.zeros(161), "v(x)": np.zeros(161), "i(ed)": np.zeros(161)}
    assert shortfall(exp, {}, full) is None
    cut = {k: v[:100] for k, v in full.items()}
    assert shortfall(exp, {}, cut) == "waves.txt has 100 rows, the deck asks for 161"


# ------------------------------------------------------------------ a fake ngspice on PATH


FAKE = """#!/bin/sh
# ngspice that answers -v as the real one, then {what}
if [ "$1" = "-v" ]; then exec {real} -v; fi
{body}
exit 0
"""
BODIES = {
    "nothing": ("writes nothing", ":"),
    "fewer rows": ("writes half the rows", '{real} "$@" > /dev/null 2>&1; n=$(wc -l < waves.txt); '
                                          'head -n $((n / 2)) waves.txt > w && mv w waves.txt; echo "vend = 1"'),
    "fewer columns": ("writes one column fewer", '{real} "$@" > /dev/null 2>&1; '
                                                "awk '{{print $1, $2}}' waves.txt > w && mv w waves.txt; "
                                                'echo "vend = 1"'),
}


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """``use(kind)`` puts a fake ngspice first on PATH; ``real()`` takes it away again."""
    real = shutil.which("ngspice")
    assert real
    bin_dir = tmp_path / "fakebin"
    bin_dir.mkdir()
    path = os.environ["PATH"]

    def use(kind: str) -> None:
        what, body = BODIES[kind]
        fake = bin_dir / "ngspice"
        fake.write_text(FAKE.format(what=what, real=real, body=body.format(real=real)))
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{path}")
        runner.ngspice_version.cache_clear()

    def back() -> None:
        monkeypatch.setenv("PATH", path)
        runner.ngspice_version.cache_clear()

    yield use, back
    runner.ngspice_version.cache_clear()


def entries(cache: Path) -> list[Path]:
    return sorted((cache / "ngspice").glob("*/*")) if (cache / "ngspice").exists() else []


@pytest.mark.parametrize("kind, why", [
    ("nothing", r"ngspice reported no vend \(1 of the 1 values the deck prints\)"),
    ("fewer rows", r"waves.txt ends at [\d.e-]+ s, the deck runs to 1e-10 s"),
    ("fewer columns", r"waves.txt lacks column\(s\) v\(out\) \(has time, v\(in\)\)"),
])
def test_an_output_short_of_the_deck_is_an_error_naming_it_and_never_cached(kind, why, fake_ngspice, tmp_path,
                                                                            monkeypatch):
    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    use, back = fake_ngspice
    use(kind)
    with pytest.raises(SpiceError) as err:
        run_deck(RC_DECK, "rc-step")
    assert re.fullmatch(rf"deck rc-step: {why} \[deck kept at (\S+)\]", str(err.value)), str(err.value)
    assert Path(re.search(r"kept at (\S+)\]", str(err.value)).group(1)).is_file()
    assert entries(cache) == []
    back()
    res = run_deck(RC_DECK, "rc-step")
    assert not res.cached and res.measures["vend"] == pytest.approx(1.0, abs=1e-3)
    assert len(res.waves["time"]) > 50 and res.waves["time"][-1] == pytest.approx(100e-12)
    assert run_deck(RC_DECK, "rc-step").cached


def test_the_command_line_names_the_deck_and_caches_nothing_then_runs_with_the_real_ngspice(
        scratch, fake_ngspice, tmp_path, monkeypatch, kit, root):
    """The reported case: ngspice exits 0 without data. One line naming the deck, exit 2, no traceback;
    with the real ngspice back the same deck runs (its key was not poisoned)."""
    from benchwire.cells import get_cell
    from benchwire.characterize.flow import conditions
    from benchwire.characterize.nldm import arc_tasks
    from benchwire.characterize.tasks import run_task

    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    use, back = fake_ngspice
    use("nothing")
    proc = run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(scratch), "characterize",
                           "--cell", "bw_inv_1", "--jobs", "1"], capture_output=True, text=True, env=dict(os.environ))
    assert "Traceback" not in proc.stderr, proc.stderr
    lines = [ln for ln in proc.stderr.splitlines() if " runs (" not in ln]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert re.fullmatch(r"benchwire: error: deck bw_inv_1:\S+: ngspice wrote no data to waves.txt \(the deck writes "
                        r"time, v\(a\), v\(y\), i\(vin\)\) \[deck kept at \S+deck.sp\]", lines[0]), lines[0]
    assert entries(cache) == []
    back()
    cell = get_cell("bw_inv_1")
    _, cond = conditions(kit)
    net = scratch / "cells" / "sky130A" / "bw_inv_1" / "bw_inv_1.rc.spice"
    task = arc_tasks(cell, cell.arcs[0], net, [20e-12], [1e-15], cond)[0]
    point = run_task(task)
    assert point.delay > 0 and len(entries(cache)) == 1


# ------------------------------------------------------------------ a cached entry lacking its data


def _damage(folder: Path, waves: dict | None) -> None:
    """Rewrite a cache entry as a valid-looking one holding ``waves`` (None: recorded as no waves)."""
    rec = json.loads((folder / "result.json").read_text())
    if waves is None:
        (folder / "waves.npz").unlink()
        rec["waves"] = None
    else:
        buf = BytesIO()
        np.savez_compressed(buf, **waves)
        (folder / "waves.npz").write_bytes(buf.getvalue())
        rec["waves"] = {"file": "waves.npz", "sha256": sha256_of(buf.getvalue())}
    (folder / "result.json").write_text(json.dumps(rec))


@pytest.mark.parametrize("damage", ["no waves", "fewer columns", "no scalar"])
def test_a_cached_entry_lacking_what_its_deck_asks_for_is_run_again(damage, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    first = run_deck(RC_DECK, "rc-step")
    if damage == "no waves":
        _damage(first.folder, None)
    elif damage == "fewer columns":
        _damage(first.folder, {k: v for k, v in first.waves.items() if k != "v(out)"})
    else:
        rec = json.loads((first.folder / "result.json").read_text())
        rec["measures"] = {}
        (first.folder / "result.json").write_text(json.dumps(rec))
    capsys.readouterr()
    again = run_deck(RC_DECK, "rc-step")
    err = capsys.readouterr().err
    assert not again.cached and "lacks what its deck asks for" in err and "running deck rc-step again" in err
    assert list(again.waves) == ["time", "v(in)", "v(out)"] and again.measures["vend"] == first.measures["vend"]
    assert np.array_equal(again.waves["v(out)"], first.waves["v(out)"])
    assert run_deck(RC_DECK, "rc-step").cached


def test_a_column_the_run_did_not_write_is_an_error_naming_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    res = run_deck(RC_DECK, "rc-step")
    with pytest.raises(SpiceError, match=r"^deck rc-step: ngspice wrote no column 'v\(nope\)' "
                                         r"\(written: time, v\(in\), v\(out\)\)$"):
        res.waves["v(nope)"]


def test_an_ngspice_that_prints_no_version_is_an_error_naming_it(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    runner.ngspice_version.cache_clear()
    try:
        with pytest.raises(SpiceError, match=rf"^{re.escape(str(fake))}: 'ngspice -v' printed no version$"):
            runner.ngspice_version()
    finally:
        runner.ngspice_version.cache_clear()
