"""Mutations of a copy of the code that the just-past and single-item cases must catch.

Each mutation copies ``src/benchwire`` to a scratch folder and edits the copy's text: a bar widened by
5 %, or one item dropped from a verdict over several. The cases of tests/test_justpast.py and
tests/test_single_item.py that judge that bar or that check then run on the copy (a pytest subprocess
with the copy first on the path) and must fail. The unedited copy passes the same cases. Nothing here
runs a simulator; two subprocesses at a time.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from conftest import run_to_end


ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "benchwire"
CASES = ("tests/test_justpast.py", "tests/test_single_item.py")
#: Function-name fragments of the cases in tests/test_single_item.py (the rest are in test_justpast.py).
SINGLE_ITEM = ("one_", "verify_cell", "path_edge", "device_table")
#: How far each bar is widened.
WIDEN = 1.05
#: Subprocesses at a time.
WORKERS = 2


@dataclass(frozen=True)
class Mutation:
    """One edit of the copy: ``pattern`` (a regex matching once in ``file``) replaced by ``repl`` (a
    string or a function of the match); ``select``: the pytest ``-k`` expression of the cases that
    must catch it."""

    name: str
    file: str
    pattern: str
    repl: object
    select: str
    files: tuple[str, ...] = ()


def _number(text: str) -> str:
    return repr(float(text) * WIDEN)


def widen(name: str, file: str, constant: str, select: str) -> Mutation:
    """``CONSTANT = <number>`` (a line of its own) widened by WIDEN."""
    return Mutation(name, file, rf"^({re.escape(constant)} = )([0-9.e+-]+)\b",
                    lambda m: m.group(1) + _number(m.group(2)), select)


def widen_elsewhere(name: str, file: str, constant: str, select: str, cases: str) -> Mutation:
    """As :func:`widen`, judged by the cases of another test file ``cases``."""
    return Mutation(**{**widen(name, file, constant, select).__dict__, "files": (cases,)})


def widen_in_tuple(name: str, file: str, constant: str, select: str) -> Mutation:
    """One name of ``A, B, C = 1, 2, 3`` widened by WIDEN."""
    def repl(m):
        names = [n.strip() for n in m.group(1).split(",")]
        vals = [v.strip() for v in m.group(2).split(",")]
        k = names.index(constant)
        vals[k] = _number(vals[k])
        return f"{m.group(1)} = {', '.join(vals)}"
    return Mutation(name, file, rf"^((?:[A-Z_]+, )*{re.escape(constant)}(?:, [A-Z_]+)*) = ([0-9.e+-]+(?:, [0-9.e+-]+)+)$",
                    repl, select)


def widen_device_bar(region: int, metric: str) -> Mutation:
    return Mutation(f"device bar REGIONS[{region}] {metric} x{WIDEN}", "devices/accuracy.py",
                    rf'(Bar\(REGIONS\[{region}\], "{metric}", )([0-9.e+-]+)\)',
                    lambda m: m.group(1) + _number(m.group(2)) + ")", "device_table_of_eleven")


def replace(name: str, file: str, old: str, new: str, select: str) -> Mutation:
    return Mutation(name, file, re.escape(old), lambda m: new, select)


MUTATIONS = [
    # ---------------------------------------------------------------- bars widened by 5 %
    widen("peer median bar, extracted", "verify/peer.py", "PEER_MEDIAN_RC", "peer"),
    widen("peer median bar, plain", "verify/peer.py", "PEER_MEDIAN_PLAIN", "peer"),
    widen("OpenSTA ring bar", "ring/stage.py", "TOLERANCE", "ring"),
    widen("whole-path bar", "path/compare.py", "TOLERANCE", "path_edge"),
    widen("pin capacitance bar", "verify/entries.py", "PIN_CAP_TOL", "pin_capacitance"),
    replace("capacitance (mean) bar alone", "verify/entries.py",
            "ratio = float(abs(lib - m) / (tol * abs(m)))",
            f"ratio = float(abs(lib - m) / (({WIDEN} * tol if key == 'capacitance' else tol) * abs(m)))",
            "pin_capacitance"),
    widen("limit against the grid edge", "verify/entries.py", "LIMIT_PRECISION", "limit_against_the_grid_edge"),
    replace("limit against ngspice at the limit", "verify/entries.py",
            "corner_ratio = max((c.ratio for c in corner), default=0.0)",
            f"corner_ratio = max((c.ratio / {WIDEN} for c in corner), default=0.0)", "limit"),
    widen("axis tolerance", "liberty/reader.py", "AXIS_RTOL", "axis or reader"),
    widen("FFT against least squares", "symmetry/crosscheck.py", "LSQ_TOL", "least_squares"),
    widen("quasi-static against transient", "symmetry/crosscheck.py", "TRAN_TOL", "transient"),
    widen("sweep against operating points", "symmetry/crosscheck.py", "GUMMEL_OP_TOL", "operating_points"),
    widen("polynomial fit, relative term", "symmetry/crosscheck.py", "FIT_REL", "polynomial_fit"),
    widen("polynomial fit, absolute term", "symmetry/crosscheck.py", "FIT_ABS", "polynomial_fit"),
    widen("table tolerance, relative term (5 %)", "verify/compare.py", "REL_TOL",
          "one_held_out_point or verify_cell_one_arc or one_limit_point or verify_cell_one_limit_point"),
    widen("table tolerance, absolute term (2 ps)", "verify/compare.py", "ABS_TOL",
          "one_held_out_point or verify_cell_one_arc or one_limit_point or verify_cell_one_limit_point"),
    widen_in_tuple("device bar, every point", "devices/accuracy.py", "ALL_ABS", "device_table_of_eleven"),
    widen_in_tuple("device bar, off current", "devices/accuracy.py", "OFF_ABS", "device_table_of_eleven"),
    widen_in_tuple("device bar, off region", "devices/accuracy.py", "DEEP_ABS", "device_table_of_eleven"),
    *[widen_device_bar(r, m) for r, m in ((0, "rms"), (0, "p95"), (1, "rms"), (1, "p95"), (2, "rms"),
                                          (2, "worst"))],
    widen_elsewhere("RC check: capacitance tolerance", "lvs/capcheck.py", "CAP_TOL", "2_percent_past",
                    "tests/test_capcheck.py"),
    widen_elsewhere("RC check: device parameter tolerance", "lvs/capcheck.py", "PARAM_REL_TOL",
                    "parameter_2_percent_past", "tests/test_capcheck.py"),
    # ---------------------------------------------------------------- one item dropped from a verdict
    replace("verify: last cell dropped", "verify/stage.py", "    for res in results:\n",
            "    for res in results[:-1]:\n", "one_held_out_point or one_peer_median"),
    replace("verify: plain peer median dropped", "verify/stage.py",
            "in peer_verdicts(res.peer).items()",
            "in peer_verdicts({k: v for k, v in res.peer.items() if k != 'plain'}).items()",
            "one_peer_median"),
    replace("verdict record: plain peer median dropped", "verify/record.py",
            "    verdicts = peer_verdicts(peer)\n",
            "    verdicts = peer_verdicts({k: v for k, v in peer.items() if k != 'plain'})\n", "one_peer_median"),
    replace("verdict record: last arc of a cell not judged", "verify/record.py",
            "            for a in cell.arcs]\n", "            for a in cell.arcs[:-1]]\n", "one_held_out_point"),
    replace("leave-out: last missed arc kept", "liberty/leaveout.py",
            "\n            for rp, pin, group in missed]", "\n            for rp, pin, group in missed[:-1]]", "one_held_out_point"),
    replace("leave-out: last pin's miss ignored", "liberty/leaveout.py",
            'for g in record["pins"]:', 'for g in record["pins"][:-1]:', "one_pin_capacitance"),
    Mutation("verify_cell: last arc of a cell of several dropped from the judgement", "verify/stage.py",
             r"(    checks: list\[EntryCheck\] = \[\]\n(?:.*\n)*?    for arc in cell\.arcs)(:)",
             lambda m: m.group(1) + "[:max(1, len(cell.arcs) - 1)]:", "verify_cell_one_arc"),
    replace("verify_cell: last pin dropped", "verify/stage.py", "    for pin in cell.inputs:\n",
            "    for pin in cell.inputs[:-1]:\n", "verify_cell_one_pin"),
    replace("check_limit: last limit run dropped", "verify/entries.py",
            "corner_ratio = max((c.ratio for c in corner), default=0.0)",
            "corner_ratio = max((c.ratio for c in corner[:-1]), default=0.0)", "one_limit_point"),
    replace("rings: last ring dropped", "ring/stage.py", "for r in rings if not r.ok]",
            "for r in rings[:-1] if not r.ok]", "one_ring"),
    replace("path: the falling input edge dropped", "path/stage.py", "for c in edges if not c.ok]",
            "for c in edges[:1] if not c.ok]", "path_edge"),
    replace("device tables: last table dropped", "devices/stage.py", "for o in outcomes if (fails",
            "for o in outcomes[:-1] if (fails", "device_table_of_eleven"),
    replace("device tables: last scope dropped", "devices/accuracy.py",
            "for s in self.stats for f in s.failures()]", "for s in self.stats[:-1] for f in s.failures()]",
            "device_table_of_eleven"),
    replace("axes: last knot dropped", "liberty/reader.py",
            "np.all(np.abs(a - b) <= rtol * np.maximum(np.abs(a), np.abs(b)))",
            "np.all((np.abs(a - b) <= rtol * np.maximum(np.abs(a), np.abs(b)))[:-1])", "axis_tolerance"),
    replace("FFT against least squares: last result dropped", "symmetry/crosscheck.py",
            "return _verdict(errors, tol)", "return _verdict(dict(list(errors.items())[:-1]), tol)",
            "least_squares"),
    replace("quasi-static against transient: last harmonic dropped", "symmetry/crosscheck.py",
            "worst_deviation(transient, quasi_static)", "worst_deviation(transient[:-1], quasi_static[:-1])",
            "transient"),
    replace("operating points: the h/2 step dropped", "symmetry/crosscheck.py", 'zip(("h", "h/2"), op, sweep)',
            'zip(("h",), op, sweep)', "operating_points"),
]


def apply(m: Mutation, package: Path) -> None:
    path = package / m.file
    text = path.read_text()
    found = re.findall(m.pattern, text, flags=re.M)
    if len(found) != 1:
        raise AssertionError(f"mutation {m.name!r}: {len(found)} matches of {m.pattern!r} in {m.file} (want 1)")
    new = re.sub(m.pattern, m.repl, text, count=1, flags=re.M)
    assert new != text
    path.write_text(new)


def copy_package(dest: Path) -> Path:
    """``dest/src/benchwire``, a copy of the package, in a checkout whose cells/ and liberty/ are this one's
    (the package finds its checkout from its own place); returns ``dest/src``."""
    shutil.copytree(PACKAGE, dest / "src" / "benchwire", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("cells", "liberty"):
        (dest / name).symlink_to(ROOT / name)
    return dest / "src"


def run_cases(src: Path, select: str, files=CASES) -> subprocess.CompletedProcess:
    env = {**os.environ, "PYTHONPATH": str(src), "PYTHONDONTWRITEBYTECODE": "1"}
    return run_to_end([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", "-x", *files,
                           "-k", f"({select}) and not bars_are"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def files_of(select: str) -> tuple[str, ...]:
    """The case files a selection needs (cheaper than collecting both)."""
    words = [w for w in re.split(r"\s+|\(|\)", select) if w and w not in ("or", "and", "not")]
    single = [any(f in w for f in SINGLE_ITEM) for w in words]
    return tuple(f for f, need in zip(CASES, (not all(single), any(single))) if need)


def test_mutations_are_distinct_and_each_matches_once(tmp_path):
    assert len({m.name for m in MUTATIONS}) == len(MUTATIONS)
    for k, m in enumerate(MUTATIONS):
        apply(m, copy_package(tmp_path / str(k)) / "benchwire")


def test_the_unedited_copy_passes_every_selection_and_is_what_runs(tmp_path):
    """The copy is what the subprocess imports, and unedited it passes every case 2 % past a bar that the
    mutations select (the cases they turn into failures)."""
    src = copy_package(tmp_path)
    env = {**os.environ, "PYTHONPATH": str(src)}
    where = run_to_end([sys.executable, "-c", "import benchwire; print(benchwire.__file__)"], env=env,
                           capture_output=True, text=True, check=True).stdout.strip()
    assert Path(where).parent == src / "benchwire"
    res = run_cases(src, "(" + " or ".join(f"({m.select})" for m in MUTATIONS if not m.files) + ") and 1.02")
    assert res.returncode == 0, res.stdout[-3000:]
    assert int(re.search(r"(\d+) passed", res.stdout).group(1)) > 100
    for files in sorted({m.files for m in MUTATIONS if m.files}):
        res = run_cases(src, " or ".join(f"({m.select})" for m in MUTATIONS if m.files == files), files)
        assert res.returncode == 0 and re.search(r"\d+ passed", res.stdout), res.stdout[-3000:]


def test_every_widened_bar_and_dropped_item_is_caught(tmp_path):
    """Each mutation's cases fail on its copy (exit status 1: a test failed, not a collection error)."""
    def one(k: int) -> tuple[str, int, str]:
        m = MUTATIONS[k]
        src = copy_package(tmp_path / str(k))
        apply(m, src / "benchwire")
        res = run_cases(src, m.select, m.files or files_of(m.select))
        failed = re.findall(r"^FAILED (\S+)", res.stdout, flags=re.M)
        # caught: a case failed (by its verdict), and nothing errored
        caught = res.returncode == 1 and bool(failed) and not re.search(r"^ERROR ", res.stdout, flags=re.M)
        return m.name, caught, failed[0] if caught else res.stdout[-1500:]

    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(one, range(len(MUTATIONS))))
    for name, caught, first in outcomes:
        print(f"{'caught' if caught else 'NOT CAUGHT'}: {name}: {first}")
    missed = [f"{name}: {first}" for name, caught, first in outcomes if not caught]
    assert not missed, "mutations not caught:\n" + "\n".join(missed)
