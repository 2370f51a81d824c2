"""Batch ngspice runner: render a template, run it once, cache by deck and model digest.

Decks are SPICE templates with ``${name}`` placeholders (``string.Template``).
A deck reports scalars with ``meas`` or ``print`` lines of the form
``name = value`` and waveforms with ``wrdata waves.txt ...`` (single scale,
with vector names); the runner parses both.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import SpiceError
from ..fsutil import cache_root, sha256_of, write_atomic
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
    """

    name: str
    folder: Path
    measures: dict[str, float] = field(default_factory=dict)
    waves: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def deck(self) -> Path:
        return self.folder / "deck.sp"


def template_text(name: str) -> str:
    """Read a packaged deck template (``benchwire/spice/templates/<name>``)."""
    return packaged("spice", name)


def render(template: str, **params: object) -> str:
    """Fill a deck template; a missing placeholder is an error naming it."""
    return fill(template, "deck template", SpiceError, **params)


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
    """Read a ``wrdata`` file written with ``wr_singlescale`` and ``wr_vecnames``."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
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


def run_deck(deck_text: str, name: str, model_digest: str = "", use_cache: bool = True) -> SpiceResult:
    """Run one rendered deck in batch mode, or return its cached result.

    Parameters
    ----------
    deck_text : str
        Complete deck; should contain ``set num_threads=1`` in its control block.
    name : str
        Short name for messages (cell, arc, point).
    model_digest : str
        Digest of the model files the deck loads; part of the cache key.
    use_cache : bool
        Reuse an earlier identical run.

    Raises
    ------
    SpiceError
        On a non-zero exit, a failed measurement or a non-converged run, naming the deck.
    """
    key = sha256_of(deck_text, model_digest, ngspice_version())
    folder = cache_root() / "ngspice" / key[:2] / key
    done = folder / "result.json"
    if use_cache and done.exists():
        meta = json.loads(done.read_text())
        waves = {}
        if (folder / "waves.npz").exists():
            with np.load(folder / "waves.npz") as z:
                waves = {k: z[k] for k in z.files}
        return SpiceResult(name=name, folder=folder, measures=meta["measures"], waves=waves)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (done, folder / WAVE_FILE, folder / "waves.npz"):
        stale.unlink(missing_ok=True)
    deck = folder / "deck.sp"
    write_atomic(deck, deck_text)
    proc = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False
    )
    text = proc.stdout + "\n" + proc.stderr
    write_atomic(folder / "output.txt", text)
    label = f"deck {name} ({deck})"
    if proc.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise SpiceError(f"{label}: ngspice exit {proc.returncode}:\n{tail}")
    check_output(text, label)
    measures = parse_measures(proc.stdout, label)
    waves = parse_wrdata(folder / WAVE_FILE) if (folder / WAVE_FILE).exists() else {}
    if waves:
        np.savez_compressed(folder / "waves.npz", **waves)
        (folder / WAVE_FILE).unlink()
    write_atomic(done, json.dumps({"name": name, "measures": measures}))
    return SpiceResult(name=name, folder=folder, measures=measures, waves=waves)
