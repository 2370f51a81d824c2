"""Batch ngspice runner: render a template, run it once in its own folder, cache the result.

Decks are SPICE templates with ``${name}`` placeholders (``string.Template``).
A deck reports scalars with ``meas`` or ``print`` lines of the form
``name = value`` and waveforms with ``wrdata waves.txt ...`` (single scale,
with vector names); the runner parses both.

What ngspice reads is what is hashed: every file a deck reads through
``.include``/``.inc``/``.lib`` (followed recursively: cell netlists, model
subsets, kit parameter files) is read once into a snapshot named by its
digest, the run folder holds those snapshots (hard links into the cache's
content store ``inputs/``), and the deck as run includes them. The cache key is
that deck, the snapshots' digests and the ngspice version, so a netlist edited
during a run can only make a result stored under the key of the version that
was read, and an entry can be run again alone. Each run works in a private
folder that is renamed into the cache only when complete, and every entry
carries digests that are checked when it is loaded: a damaged entry is run
again, never used. Each entry also records the files read with their digests
(``inputs``) and the CPU time of the ngspice process (``cpu_s``).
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

from .. import procs
from ..errors import BenchwireError, SpiceError
from ..fsutil import cache_root, read_text, sha256_of, write_atomic
from ..templates import fill, packaged
from .expect import Expected, expected_output, shortfall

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
    inputs : tuple of (Path, str)
        Every file the deck read and the SHA-256 of its snapshot (what ngspice read).
    """

    name: str
    folder: Path
    measures: dict[str, float] = field(default_factory=dict)
    waves: dict[str, np.ndarray] = field(default_factory=dict)
    cached: bool = False
    cpu_s: float | None = None
    inputs: tuple[tuple[Path, str], ...] = ()

    def __post_init__(self):
        self.measures = Measures(self.measures, deck=self.name)
        self.waves = Waves(self.waves, deck=self.name)

    def digest_of(self, path: Path | str) -> str:
        """SHA-256 of the snapshot of ``path`` this run read.

        Raises
        ------
        SpiceError
            When the deck did not read ``path``.
        """
        want = Path(path).resolve()
        for p, d in self.inputs:
            if Path(p).resolve() == want:
                return d
        raise SpiceError(f"deck {self.name} ({self.deck}) did not read {path}")

    @property
    def deck(self) -> Path:
        return self.folder / "deck.sp"


class Measures(dict):
    """Scalars of a run keyed by name; a name the run did not report is an error naming the deck."""

    def __init__(self, values=(), deck: str = "deck"):
        super().__init__(values)
        self.deck = deck

    def __missing__(self, key):
        raise SpiceError(f"deck {self.deck}: ngspice reported no {key!r} "
                         f"(reported: {', '.join(sorted(self)) or 'nothing'})")


class Waves(dict):
    """Waveform columns of a run keyed by vector name; a column the run did not write is an error naming the deck."""

    def __init__(self, values=(), deck: str = "deck"):
        super().__init__(values)
        self.deck = deck

    def __missing__(self, key):
        raise SpiceError(f"deck {self.deck}: ngspice wrote no column {key!r} "
                         f"(written: {', '.join(self) or 'nothing'})")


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
    out = procs.run([exe, "-v"]).stdout
    m = re.search(r"ngspice-\d+\S*", out)
    if m:
        return m.group(0)
    if not out.strip():
        raise SpiceError(f"{exe}: 'ngspice -v' printed no version")
    return out.strip().splitlines()[0]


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
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise SpiceError(f"{path}: cannot read waveform data: {exc.strerror or exc}") from None
    if raw and not raw.endswith(b"\n"):
        raise SpiceError(f"{path}: ngspice output cut short ({len(raw)} bytes, the last line unfinished; "
                         f"{_free_space(path.parent)} free where it was written: disk full?)")
    text = raw.decode(errors="replace")
    header, _, rest = text.partition("\n")
    header += "\n"
    names = header.split()
    body = [ln + "\n" for ln in rest.split("\n") if ln.strip() and ln + "\n" != header]
    if any(ln.split()[:1] == names[:1] for ln in body):
        raise SpiceError(f"{path}: appended blocks with different columns")
    try:
        data = np.loadtxt(body, ndmin=2) if body else np.empty((0, len(names)))
    except ValueError as exc:
        raise SpiceError(f"{path}: unreadable waveform data: {exc}") from None
    if data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n.lower(): data[:, i].copy() for i, n in enumerate(names)}


def _free_space(folder: Path) -> str:
    """Free space on the file system of ``folder``, for messages (``"12.3 MB"``)."""
    try:
        return f"{shutil.disk_usage(folder).free / 1e6:.1f} MB"
    except OSError:
        return "unknown space"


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
#: Deck lines that make ngspice read another file: keyword, file (quoted or not), rest of the line.
_INCLUDE_RE = re.compile(r"^(\s*\.(include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
#: Characters kept from a file's name in the name of its snapshot.
_SAFE_RE = re.compile(r"[^A-Za-z0-9._-]")
#: Hex digits of the content digest that name a snapshot (128 bits).
NAME_DIGITS = 32


@dataclass(frozen=True)
class DeckInput:
    """One file a deck reads, as ngspice reads it: a snapshot taken once, before the run.

    Attributes
    ----------
    path : Path
        Where the file was read.
    name : str
        File name of the snapshot in the run folder: ``<digest>-<file name>``.
    digest : str
        SHA-256 of the snapshot's bytes (its includes already pointing at snapshots).
    data : bytes
        The snapshot's bytes: the file's as read, with each include naming a snapshot.
    """

    path: Path
    name: str
    digest: str
    data: bytes


def _include_target(m: re.Match, base: Path | None, source: str) -> Path | None:
    """File named by an include line (None for ``.lib <section>``, which opens a section)."""
    kind, name, rest = m.group(2).lower(), m.group(3).strip("\"'"), m.group(4).split()
    if kind == "lib" and not rest:
        return None
    path = Path(name)
    if not path.is_absolute():
        if base is None:
            raise SpiceError(f"{source}: .{kind} {name}: relative path in a deck "
                             "(decks run in their own folder; give an absolute path)")
        path = base / path
    return path


def _rewrite(text: str, base: Path | None, source: str, snap) -> tuple[str, list[DeckInput]]:
    """``text`` with every include naming the snapshot ``snap(path, source)`` returns, and those inputs.

    Lines keep their numbers, so ngspice's line numbers hold for the original file.
    """
    lines, used = text.split("\n"), []
    for i, raw in enumerate(lines):
        m = _INCLUDE_RE.match(raw)
        target = _include_target(m, base, source) if m else None
        if target is None:
            continue
        inp = snap(target, source)
        used.append(inp)
        lines[i] = f'{m.group(1)}"{inp.name}"{m.group(4)}'
    return "\n".join(lines), used


def snapshot_inputs(deck_text: str, source: str = "deck") -> tuple[str, list[DeckInput]]:
    """The deck as it is run and every file it reads, recursively, each read exactly once.

    Each included file is read into memory once; its includes are rewritten to
    name the snapshots of the files they name (``<digest>-<file name>``, quoted,
    relative to the run folder), so a name fixes the whole content under it and
    what ngspice reads is what was hashed, whatever happens to the files during
    the run.

    Returns
    -------
    deck : str
        The deck with its includes naming snapshots.
    inputs : list of DeckInput
        Every snapshot, in a fixed order (by name).

    Raises
    ------
    SpiceError
        Naming ``source`` (or the including file) when an included file is
        missing, unreadable, not text, includes itself, or is named by a
        relative path in the deck.
    """
    done: dict[Path, DeckInput] = {}
    open_now: list[Path] = []

    def snap(path: Path, by: str) -> DeckInput:
        if path in done:
            return done[path]
        if path in open_now:
            raise SpiceError(f"{by}: include cycle through {path}")
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            raise SpiceError(f"{by}: included file {path} does not exist") from None
        except OSError as exc:
            raise SpiceError(f"{path}: cannot read included SPICE file: {exc.strerror or exc}") from None
        try:
            text = data.decode()
        except UnicodeDecodeError as exc:
            line = data.count(b"\n", 0, exc.start) + 1
            raise SpiceError(f"{path}:{line}: included SPICE file is not text "
                             f"(byte 0x{data[exc.start]:02x} at offset {exc.start})") from None
        open_now.append(path)
        body, _ = _rewrite(text, path.parent, str(path), snap)
        open_now.pop()
        raw = body.encode()
        digest = sha256_of(raw)
        inp = DeckInput(path=path, name=f"{digest[:NAME_DIGITS]}-{_SAFE_RE.sub('_', path.name)}",
                        digest=digest, data=raw)
        done[path] = inp
        return inp

    deck, _ = _rewrite(deck_text, None, source, snap)
    return deck, sorted({i.name: i for i in done.values()}.values(), key=lambda i: i.name)


def snapshot_digest(path: Path | str, source: str = "netlist") -> str:
    """SHA-256 of the snapshot a deck including ``path`` would read now (see :func:`snapshot_inputs`)."""
    path = Path(path).resolve()
    _, inputs = snapshot_inputs(f'* {source}\n.include "{path}"\n', source)
    return next(i.digest for i in inputs if i.path == path)


def deck_inputs(deck_text: str, source: str = "deck") -> list[tuple[Path, str]]:
    """Every file a deck reads, recursively, with the digest of its snapshot, ordered by path.

    Raises
    ------
    SpiceError
        As :func:`snapshot_inputs`.
    """
    _, inputs = snapshot_inputs(deck_text, source)
    return sorted((i.path, i.digest) for i in inputs)


def cache_key(deck: str, inputs: list[DeckInput], version: str) -> str:
    """Key of a run: the deck as run (its includes name snapshots by digest), every snapshot's
    name and digest, and the ngspice version; where the files lie does not enter."""
    return sha256_of(deck, *(f"{i.name}\t{i.digest}" for i in inputs), version)


def entry_folder(key: str) -> Path:
    """Cache folder of a run's result."""
    return cache_root() / "ngspice" / key[:2] / key


def _discard(folder: Path) -> None:
    """Move a folder out of the way (atomically), then delete it."""
    trash = cache_root() / "trash" / f"{folder.name}-{os.getpid()}-{secrets.token_hex(4)}"
    try:
        trash.parent.mkdir(parents=True, exist_ok=True)
        os.rename(folder, trash)
    except OSError:
        return
    shutil.rmtree(trash, ignore_errors=True)


class _Corrupt(Exception):
    """A cache entry that exists but fails its checks."""


def load_entry(folder: Path, key: str, name: str, expected: Expected | None = None) -> SpiceResult | None:
    """The cached result in ``folder``, or None when there is none.

    Raises
    ------
    _Corrupt
        When the entry is present but damaged (unparsable record, wrong key,
        missing or altered waveform file) or lacks what its deck asks for
        (``expected``: a scalar, a column or rows; see :mod:`benchwire.spice.expect`).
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
        inputs = tuple((Path(p), str(d)) for p, _, d in meta.get("inputs", ()))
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
    why = shortfall(expected, measures, waves) if expected is not None else None
    if why:
        raise _Corrupt(f"it lacks what its deck asks for: {why}")
    return SpiceResult(name=name, folder=folder, measures=measures, waves=waves, cached=True, cpu_s=cpu_s,
                       inputs=inputs)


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


def _cached(key: str, name: str, expected: Expected) -> SpiceResult | None:
    """A valid cached result, or None; a damaged entry, or one lacking what its deck asks for,
    is reported, discarded and run again."""
    folder = entry_folder(key)
    try:
        return load_entry(folder, key, name, expected)
    except _Corrupt as exc:
        print(f"benchwire: cache entry {folder} is damaged ({exc}); running deck {name} again",
              file=sys.stderr, flush=True)
        _discard(folder)
        return None


def _publish(work: Path, key: str, expected: Expected) -> Path:
    """Rename a complete run folder into the cache; a valid entry another run published first wins."""
    final = entry_folder(key)
    try:
        final.parent.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        shutil.rmtree(work, ignore_errors=True)
        raise SpiceError(f"{final.parent}: cannot make a cache folder: {exc.strerror or exc}") from None
    for _ in range(3):
        try:
            os.rename(work, final)
            return final
        except OSError:
            pass
        try:
            hit = load_entry(final, key, "", expected)
        except _Corrupt:
            hit = None
        if hit is not None:
            shutil.rmtree(work, ignore_errors=True)
            return final
        _discard(final)
    raise SpiceError(f"{work}: cannot publish run into the cache at {final}")


def _error_message(text: str, label: str, origins: dict[str, Path] | None = None) -> str:
    """ngspice's first error, placed at the file and line it names when it names one.

    ``origins`` maps snapshot names to the files they were read from, so the error
    names the netlist in the checkout (same line numbers), not its snapshot.
    """
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = _WHERE_RE.search(ln)
        if m:
            err = next((lines[j].strip() for j in range(i - 1, -1, -1) if lines[j].strip().lower().startswith("error")),
                       "error")
            where = m.group(2).strip("\"'")
            where = str((origins or {}).get(Path(where).name, where))
            return f"{where}:{m.group(1)}: ngspice: {err} ({label})"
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
    try:
        dest.parent.mkdir(parents=True, exist_ok=True)
        if dest.exists():
            _discard(dest)
        os.rename(work, dest)
    except OSError:
        dest = work
    return dest / "deck.sp"


def run_deck(deck_text: str, name: str, use_cache: bool = True) -> SpiceResult:
    """Run one rendered deck in batch mode, or return its cached result.

    Every file the deck includes is read once into a snapshot (see
    :func:`snapshot_inputs`); the run folder holds the snapshots and a deck that
    includes them, so the result is stored under the digest of exactly what
    ngspice read, and a kept entry can be run again alone.

    Parameters
    ----------
    deck_text : str
        Complete deck; should contain ``set num_threads=1`` in its control block.
        Files it includes must be named by absolute paths (quoted if they hold spaces).
    name : str
        Short name for messages (cell, arc, point).
    use_cache : bool
        Reuse an earlier identical run (same deck, same included file contents,
        same ngspice). The result is stored either way.

    Raises
    ------
    SpiceError
        On a non-zero exit, a failed measurement, a non-converged run or output
        cut short. The message names the netlist file and line when ngspice
        names them, and the kept copy of the deck. A cache that cannot be
        written is an error naming the folder.
    """
    deck, inputs = snapshot_inputs(deck_text, f"deck {name}")
    key = cache_key(deck, inputs, ngspice_version())
    expected = expected_output(deck)
    if use_cache:
        hit = _cached(key, name, expected)
        if hit is not None:
            # same key, same contents: the files are the ones this deck names, wherever the entry was made
            hit.inputs = tuple((i.path, i.digest) for i in inputs)
            return hit
    work_root = cache_root() / "work"
    try:
        work_root.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f"{key[:16]}-", dir=work_root))
    except OSError as exc:
        raise SpiceError(f"{work_root}: cannot make an ngspice run folder: {exc.strerror or exc}") from None
    try:
        _stage_inputs(work, deck, inputs, deck_text)
        measures, waves, cpu_s = _run_in(work, name, key, inputs, expected)
    except SpiceError as exc:
        kept = _keep_failed(work, key)
        raise SpiceError(f"{exc} [deck kept at {kept}]") from None
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    folder = _publish(work, key, expected)
    return SpiceResult(name=name, folder=folder, measures=measures, waves=waves, cpu_s=cpu_s,
                       inputs=tuple((i.path, i.digest) for i in inputs))


#: Deck file of a run folder: the deck as run, its includes naming the snapshots beside it.
DECK_FILE = "deck.sp"


def _stage_inputs(work: Path, deck: str, inputs: list[DeckInput], source: str) -> None:
    """Put the snapshots and the deck that includes them into the run folder ``work``.

    A snapshot is hard-linked from the cache's content store (``inputs/<name>``,
    written once and checked against its digest before use), else copied. The deck
    keeps its title line; comment lines after it name where each snapshot was read.
    """
    store = cache_root() / "inputs"
    for inp in inputs:
        kept = store / inp.name
        try:
            ok = sha256_of(kept.read_bytes()) == inp.digest
        except OSError:
            ok = False
        try:
            if not ok:
                write_atomic(kept, inp.data)
            os.link(kept, work / inp.name)
        except BenchwireError:
            raise
        except OSError:
            _write(work / inp.name, inp.data)
    head, _, body = deck.partition("\n")
    notes = "".join(f"* input {i.name} read from {i.path}\n" for i in inputs)
    _write(work / DECK_FILE, f"{head}\n{notes}{body}")


def _write(path: Path, data: str | bytes) -> None:
    """Write a file of a run folder; a failure (disk full, read-only) is an error naming it."""
    try:
        write_atomic(path, data)
    except BenchwireError:
        raise
    except OSError as exc:
        raise SpiceError(f"{path}: cannot write: {exc.strerror or exc}") from None


def _ngspice(work: Path) -> tuple[int, str, str, float]:
    """Run ``ngspice -b deck.sp`` in ``work``: (exit code, stdout, stderr, CPU time in s).

    The child is reaped with ``os.wait4``, whose resource usage is that one
    process's own (user + system CPU), whatever else the caller runs. Output goes
    through files in ``work`` (removed here), so no pipe can fill up.
    """
    out_path, err_path = work / ".stdout", work / ".stderr"
    with open(out_path, "wb") as out, open(err_path, "wb") as err:
        proc = procs.start(["ngspice", "-b", "deck.sp"], cwd=work, stdout=out, stderr=err,
                           stdin=subprocess.DEVNULL)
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


def _run_in(work: Path, name: str, key: str, inputs: list[DeckInput],
            expected: Expected) -> tuple[dict, dict, float]:
    """Run ngspice on the staged deck in ``work`` and leave a complete entry there (record last).

    Returns the measures, the waves and the ngspice process's CPU time (s). An output that
    lacks what the deck asks for (``expected``: no data at all, a scalar, a column, rows) is a
    SpiceError naming the deck, so that it is never cached.
    """
    try:
        code, stdout, stderr, cpu_s = _ngspice(work)
    except OSError as exc:
        where = exc.filename or work
        raise SpiceError(f"{where}: cannot run ngspice deck {name}: {exc.strerror or exc}") from None
    text = stdout + "\n" + stderr
    _write(work / "output.txt", text)
    label = f"deck {name}"
    if code < 0:
        raise SpiceError(f"{label}: ngspice was stopped by signal {-code}")
    if code != 0:
        msg = _error_message(text, label, {i.name: i.path for i in inputs})
        if msg == label:
            msg += f": ngspice exit {code}: " + " | ".join(text.strip().splitlines()[-3:])
        raise SpiceError(msg)
    check_output(text, label)
    measures = parse_measures(stdout, label)
    wave_file = work / WAVE_FILE
    waves = parse_wrdata(wave_file) if wave_file.exists() else {}
    why = shortfall(expected, measures, waves)
    if why:
        raise SpiceError(f"{label}: {why}")
    waves_meta = None
    if waves:
        buf = BytesIO()
        np.savez_compressed(buf, **waves)
        data = buf.getvalue()
        _write(work / "waves.npz", data)
        wave_file.unlink()
        waves_meta = {"file": "waves.npz", "sha256": sha256_of(data)}
    record = {"key": key, "name": name, "measures": measures, "waves": waves_meta, "cpu_s": cpu_s,
              "inputs": [[str(i.path), i.name, i.digest] for i in inputs]}
    _write(work / "result.json", json.dumps(record))
    return measures, waves, cpu_s
