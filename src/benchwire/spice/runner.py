"""Batch ngspice runner: render a template, run it once in its own folder, cache the result.

Decks are SPICE templates with ``${name}`` placeholders (``string.Template``).
A deck reports scalars with ``meas`` or ``print`` lines of the form
``name = value`` and waveforms with ``wrdata waves.txt ...`` (single scale,
with vector names); the runner parses both.

Cache key: the rendered deck, the path and content digest of every file it
reads through ``.include``/``.inc``/``.lib`` (followed recursively: cell
netlists, model subsets, kit parameter files) and the ngspice version. Each
run works in a private folder that is renamed into the cache only when
complete, and every entry carries digests that are checked when it is
loaded: a damaged entry is run again, never used. Each entry also records the
CPU time of the ngspice process that made it (``cpu_s``; entries written before
that load with it unknown).
"""
from __future__ import annotations

import functools
import json
import os
import re
import secrets
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from io import BytesIO
from pathlib import Path

import numpy as np

from ..errors import SpiceError
from ..fsutil import cache_root, read_text, sha256_of, write_atomic
from ..procs import child_setup
from ..templates import fill, packaged

#: Patterns in ngspice's output that mean the run must not be trusted.
_FAIL_PATTERNS = (
    "timestep too small",
    "run simulation(s) aborted",
    "no convergence",
    "singular matrix",
    "fatal error",
    "error on line",
    "unknown subckt",
    "could not find a valid modelname",
    "undefined parameter",
    "iteration limit reached",
    "solution failed",
    "could not be simulated",
)
_MEAS_RE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|failed)\b", re.M)

WAVE_FILE = "waves.txt"


@dataclass
class SpiceResult:
    """What one ngspice run produced.

    Attributes
    ----------
    name : str
        Deck name, used in error messages.
    folder : Path
        Cache folder holding ``deck.sp`` and ``output.txt``.
    measures : dict
        Scalars reported as ``name = value`` (SI units).
    waves : dict
        Waveform arrays keyed by vector name; ``"time"`` is the scale (s).
    cached : bool
        True when the result was taken from the cache, not run now.
    cpu_s : float or None
        CPU time (user + system, s) of the ngspice process that produced the
        result, also for a cached result; None when the entry predates its
        recording (unknown, not zero).
    """

    name: str
    folder: Path
    measures: dict[str, float] = field(default_factory=dict)
    waves: dict[str, np.ndarray] = field(default_factory=dict)
    cached: bool = False
    cpu_s: float | None = None

    @property
    def deck(self) -> Path:
        return self.folder / "deck.sp"


def template_text(name: str) -> str:
    """Read a packaged deck template (``benchwire/spice/templates/<name>``)."""
    return packaged("spice", name)


def render(template: str, **params: object) -> str:
    """Fill a deck template; a missing placeholder is an error naming it."""
    return fill(template, "deck template", SpiceError, **params)


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    """First version line of ``ngspice -v`` (e.g. ``ngspice-45``)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, check=False).stdout
    m = re.search(r"ngspice-\d+\S*", out)
    return m.group(0) if m else out.strip().splitlines()[0]


def parse_measures(text: str, deck: str) -> dict[str, float]:
    """Parse ``name = value`` lines; a failed measurement is an error naming the deck."""
    out: dict[str, float] = {}
    for m in _MEAS_RE.finditer(text):
        key, val = m.group(1).lower(), m.group(2)
        if val == "failed":
            raise SpiceError(f"{deck}: measurement {key!r} failed")
        out[key] = float(val)
    return out


def parse_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read a ``wrdata`` file written with ``wr_singlescale`` and ``wr_vecnames``.

    Blocks appended by several analyses (``set appendwrite``) each repeat the header
    line; the repeats are dropped and the blocks' rows joined in order. A header that
    differs from the first is an error.
    """
    with open(path) as fh:
        header = fh.readline()
        names = header.split()
        body = [ln for ln in fh if ln.strip() and ln != header]
    if any(ln.split()[:1] == names[:1] for ln in body):
        raise SpiceError(f"{path}: appended blocks with different columns")
    try:
        data = np.loadtxt(body, ndmin=2) if body else np.empty((0, len(names)))
    except ValueError as exc:
        raise SpiceError(f"{path}: unreadable waveform data: {exc}") from None
    if data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n.lower(): data[:, i].copy() for i, n in enumerate(names)}


def check_output(text: str, deck: str) -> None:
    """Raise SpiceError when ngspice's output shows a failed or non-converged run."""
    low = text.lower()
    for pat in _FAIL_PATTERNS:
        if pat in low:
            line = next((ln for ln in text.splitlines() if pat in ln.lower()), pat)
            raise SpiceError(f"{deck}: ngspice reports {line.strip()!r}")



#: Where ngspice reports the file and line of a netlist error.
_WHERE_RE = re.compile(r"line no\.?\s*(\d+)(?:\s+from file|,\s*file)\s+(\S+)", re.I)
#: Instance sizes on the card ngspice echoes with an error (``l=  1.5e-01 w=  5e+00``).
_SIZE_RE = re.compile(r"\b([lw])=\s*([-+0-9.eE]+)")
#: Deck lines that make ngspice read another file.
_INCLUDE_RE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(\s+\S+)?", re.I)

#: (path, device, inode, size, mtime) -> (content digest, files it includes)
_FILE_DIGESTS: dict[tuple, tuple[str, tuple[Path, ...]]] = {}


def _included_paths(text: str, base: Path | None, source: str) -> list[Path]:
    """Files named by ``.include``/``.inc``/``.lib <file> <section>`` lines of ``text``."""
    out = []
    for raw in text.splitlines():
        m = _INCLUDE_RE.match(raw)
        if not m:
            continue
        kind, name, section = m.group(1).lower(), m.group(2).strip("\"'"), m.group(3)
        if kind == "lib" and section is None:
            continue  # ``.lib <section>`` opens a section inside a library file
        path = Path(name)
        if not path.is_absolute():
            if base is None:
                raise SpiceError(f"{source}: .{kind} {name}: relative path in a deck "
                                 "(decks run in their own folder; give an absolute path)")
            path = base / path
        out.append(path)
    return out


def _file_digest(path: Path, source: str) -> tuple[str, tuple[Path, ...]]:
    """Content digest of ``path`` and the files it includes (memoised on its stat)."""
    try:
        st = path.stat()
    except OSError:
        raise SpiceError(f"{source}: included file {path} does not exist") from None
    key = (str(path), st.st_dev, st.st_ino, st.st_size, st.st_mtime_ns)
    hit = _FILE_DIGESTS.get(key)
    if hit is None:
        text = read_text(path, "included SPICE file")
        hit = (sha256_of(text), tuple(_included_paths(text, path.parent, str(path))))
        _FILE_DIGESTS[key] = hit
    return hit


def deck_inputs(deck_text: str, source: str = "deck") -> list[tuple[Path, str]]:
    """Every file a deck reads, recursively, with its content digest, in a fixed order.

    Raises
    ------
    SpiceError
        Naming ``source`` (or the including file) when an included file is
        missing, unreadable, not text, or named by a relative path in the deck.
    """
    seen: dict[Path, str] = {}
    todo = [(p, source) for p in _included_paths(deck_text, None, source)]
    while todo:
        path, by = todo.pop(0)
        if path in seen:
            continue
        digest, more = _file_digest(path, by)
        seen[path] = digest
        todo += [(p, str(path)) for p in more]
    return sorted(seen.items())


def cache_key(deck_text: str, inputs: list[tuple[Path, str]], version: str) -> str:
    """Key of a run: deck text, every input file's path and digest, ngspice version."""
    return sha256_of(deck_text, *(f"{p}\t{d}" for p, d in inputs), version)


def entry_folder(key: str) -> Path:
    """Cache folder of a run's result."""
    return cache_root() / "ngspice" / key[:2] / key


def _discard(folder: Path) -> None:
    """Move a folder out of the way (atomically), then delete it."""
    trash = cache_root() / "trash" / f"{folder.name}-{os.getpid()}-{secrets.token_hex(4)}"
    trash.parent.mkdir(parents=True, exist_ok=True)
    try:
        os.rename(folder, trash)
    except OSError:
        return
    shutil.rmtree(trash, ignore_errors=True)


class _Corrupt(Exception):
    """A cache entry that exists but fails its checks."""


def load_entry(folder: Path, key: str, name: str) -> SpiceResult | None:
    """The cached result in ``folder``, or None when there is none.

    Raises
    ------
    _Corrupt
        When the entry is present but damaged (unparsable record, wrong key,
        missing or altered waveform file).
    """
    record = folder / "result.json"
    try:
        raw = record.read_bytes()
    except FileNotFoundError:
        return None
    except OSError as exc:
        raise _Corrupt(f"result.json unreadable: {exc}") from None
    try:
        meta = json.loads(raw)
        measures = {str(k): float(v) for k, v in meta["measures"].items()}
        waves_meta = meta["waves"]
        if meta["key"] != key:
            raise _Corrupt("result.json belongs to another deck")
        cpu_s = _cpu_field(meta.get("cpu_s"))
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise _Corrupt(f"result.json damaged ({type(exc).__name__})") from None
    waves: dict[str, np.ndarray] = {}
    if waves_meta is not None:
        try:
            data = (folder / "waves.npz").read_bytes()
        except OSError:
            raise _Corrupt("waves.npz missing") from None
        if sha256_of(data) != waves_meta.get("sha256"):
            raise _Corrupt("waves.npz does not match its digest")
        try:
            with np.load(BytesIO(data)) as z:
                waves = {k: z[k] for k in z.files}
        except Exception as exc:  # noqa: BLE001 - any unreadable archive is a damaged entry
            raise _Corrupt(f"waves.npz unreadable ({type(exc).__name__})") from None
    return SpiceResult(name=name, folder=folder, measures=measures, waves=waves, cached=True, cpu_s=cpu_s)


def _cpu_field(value: object) -> float | None:
    """The ``cpu_s`` of a record: None when absent (older entries), else a finite time >= 0 (s).

    Raises
    ------
    ValueError
        When present but not a finite, non-negative number.
    """
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError("cpu_s is not a number")
    cpu = float(value)
    if not (cpu >= 0.0 and cpu != float("inf")):
        raise ValueError("cpu_s is not a finite time >= 0")
    return cpu


def _cached(key: str, name: str) -> SpiceResult | None:
    """A valid cached result, or None; a damaged entry is reported, discarded and run again."""
    folder = entry_folder(key)
    try:
        return load_entry(folder, key, name)
    except _Corrupt as exc:
        print(f"benchwire: cache entry {folder} is damaged ({exc}); running deck {name} again",
              file=sys.stderr, flush=True)
        _discard(folder)
        return None


def _publish(work: Path, key: str) -> Path:
    """Rename a complete run folder into the cache; a valid entry another run published first wins."""
    final = entry_folder(key)
    final.parent.mkdir(parents=True, exist_ok=True)
    for _ in range(3):
        try:
            os.rename(work, final)
            return final
        except OSError:
            pass
        try:
            hit = load_entry(final, key, "")
        except _Corrupt:
            hit = None
        if hit is not None:
            shutil.rmtree(work, ignore_errors=True)
            return final
        _discard(final)
    raise SpiceError(f"{work}: cannot publish run into the cache at {final}")


def _error_message(text: str, label: str) -> str:
    """ngspice's first error, placed at the file and line it names when it names one."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = _WHERE_RE.search(ln)
        if m:
            err = next((lines[j].strip() for j in range(i - 1, -1, -1) if lines[j].strip().lower().startswith("error")),
                       "error")
            return f"{m.group(2)}:{m.group(1)}: ngspice: {err} ({label})"
    at = next((i for i, ln in enumerate(lines) if ln.strip().lower().startswith("error")), None)
    if at is None:
        return label
    msg = f"{label}: ngspice: {lines[at].strip()}"
    # ngspice prints the offending card and then the reason on the lines after "Error on line":
    # name both, e.g. a device whose size selects no model bin ("could not find a valid modelname").
    reason = next((ln.strip() for ln in lines[at + 1:at + 4]
                   if any(p in ln.lower() for p in _FAIL_PATTERNS)), None)
    if reason and reason.lower() not in msg.lower():
        msg += f" {reason}"
        card = lines[at + 1].strip()
        if card and card != reason:
            sizes = "".join(f" {k}={float(v):.6g}" for k, v in _SIZE_RE.findall(card))
            msg += f" (device {card.split()[0]}{sizes})"
    return msg


def _keep_failed(work: Path, key: str) -> Path:
    """Keep a failed run's folder where its deck can be read; returns the deck path."""
    dest = cache_root() / "failed" / key
    dest.parent.mkdir(parents=True, exist_ok=True)
    if dest.exists():
        _discard(dest)
    try:
        os.rename(work, dest)
    except OSError:
        dest = work
    return dest / "deck.sp"


def run_deck(deck_text: str, name: str, use_cache: bool = True) -> SpiceResult:
    """Run one rendered deck in batch mode, or return its cached result.

    Parameters
    ----------
    deck_text : str
        Complete deck; should contain ``set num_threads=1`` in its control block.
        Files it includes must be named by absolute paths.
    name : str
        Short name for messages (cell, arc, point).
    use_cache : bool
        Reuse an earlier identical run (same deck, same included file contents,
        same ngspice). The result is stored either way.

    Raises
    ------
    SpiceError
        On a non-zero exit, a failed measurement or a non-converged run. The
        message names the netlist file and line when ngspice names them, and
        the kept copy of the deck.
    """
    inputs = deck_inputs(deck_text, f"deck {name}")
    key = cache_key(deck_text, inputs, ngspice_version())
    if use_cache:
        hit = _cached(key, name)
        if hit is not None:
            return hit
    work_root = cache_root() / "work"
    work_root.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{key[:16]}-", dir=work_root))
    try:
        measures, waves, cpu_s = _run_in(work, deck_text, name, key)
    except SpiceError as exc:
        deck = _keep_failed(work, key)
        raise SpiceError(f"{exc} [deck kept at {deck}]") from None
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    folder = _publish(work, key)
    return SpiceResult(name=name, folder=folder, measures=measures, waves=waves, cpu_s=cpu_s)


def _ngspice(work: Path) -> tuple[int, str, str, float]:
    """Run ``ngspice -b deck.sp`` in ``work``: (exit code, stdout, stderr, CPU time in s).

    The child is reaped with ``os.wait4``, whose resource usage is that one
    process's own (user + system CPU), whatever else the caller runs. Output goes
    through files in ``work`` (removed here), so no pipe can fill up.
    """
    out_path, err_path = work / ".stdout", work / ".stderr"
    with open(out_path, "wb") as out, open(err_path, "wb") as err:
        proc = subprocess.Popen(
            ["ngspice", "-b", "deck.sp"], cwd=work, stdout=out, stderr=err,
            stdin=subprocess.DEVNULL, preexec_fn=child_setup,
        )
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
    stdout = out_path.read_bytes().decode(errors="replace")
    stderr = err_path.read_bytes().decode(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return proc.returncode, stdout, stderr, usage.ru_utime + usage.ru_stime


def _run_in(work: Path, deck_text: str, name: str, key: str) -> tuple[dict, dict, float]:
    """Run ngspice in ``work`` and leave a complete entry there (record written last).

    Returns the measures, the waves and the ngspice process's CPU time (s).
    """
    deck = work / "deck.sp"
    write_atomic(deck, deck_text)
    code, stdout, stderr, cpu_s = _ngspice(work)
    text = stdout + "\n" + stderr
    write_atomic(work / "output.txt", text)
    label = f"deck {name}"
    if code < 0:
        raise SpiceError(f"{label}: ngspice was stopped by signal {-code}")
    if code != 0:
        msg = _error_message(text, label)
        if msg == label:
            msg += f": ngspice exit {code}: " + " | ".join(text.strip().splitlines()[-3:])
        raise SpiceError(msg)
    check_output(text, label)
    measures = parse_measures(stdout, label)
    wave_file = work / WAVE_FILE
    waves = parse_wrdata(wave_file) if wave_file.exists() else {}
    waves_meta = None
    if waves:
        buf = BytesIO()
        np.savez_compressed(buf, **waves)
        data = buf.getvalue()
        write_atomic(work / "waves.npz", data)
        wave_file.unlink()
        waves_meta = {"file": "waves.npz", "sha256": sha256_of(data)}
    record = {"key": key, "name": name, "measures": measures, "waves": waves_meta, "cpu_s": cpu_s}
    write_atomic(work / "result.json", json.dumps(record))
    return measures, waves, cpu_s
