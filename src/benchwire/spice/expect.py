"""What a deck asks ngspice to report, read from the deck itself, and what a run's output lacks of it.

A deck asks for scalars (``print name`` after ``let name = ...``; ``meas``/``.meas`` lines) and for
waveforms (``wrdata waves.txt <vectors>``). Its analyses fix how many rows a waveform file holds
where they can: a DC sweep ``dc src start stop step [src2 start2 stop2 step2]`` one row per point
(nested sweeps multiply), a ``linearize`` after a transient ``(tstop - tstart)/tstep + 1`` rows
(rounded as ngspice rounds), an ``op`` one; a transient's own time steps are ngspice's to choose,
so there the scale must run to ``tstop`` (or to the time of a ``stop when time > t`` line). With
``set appendwrite`` each ``wrdata`` adds its rows to the file, otherwise the last one counts.

A run whose output lacks any of this (no waveform file at all, a column missing, fewer rows, a
scalar not printed) must not be used or cached: ngspice can exit 0 having written nothing (a
full disk, a broken install, a wrapper that does not run it).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

#: The waveform file the runner reads.
WAVE_FILE = "waves.txt"
#: SPICE scale suffixes (longest first, so ``meg`` and ``mil`` win over ``m``).
_SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
             ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")
_NAME = re.compile(r"^[a-z_]\w*$")
#: Options of ``print`` that are not vectors.
_PRINT_OPTIONS = {"col", "line", "all"}
#: Relative slack on a transient's end time (ngspice ends on tstop to its own rounding).
END_RTOL = 1e-9


def spice_number(token: str) -> float | None:
    """A SPICE number (``1.5e-9``, ``10p``, ``2meg``, ``5ns``) as a float; None when it is not one."""
    m = _NUMBER.match(token.strip().lower())
    if not m:
        return None
    value, tail = float(m.group(1)), m.group(2)
    for suffix, scale in _SUFFIXES:
        if tail.startswith(suffix):
            return value * scale
    return value  # no suffix, or a unit alone ("5s", "1v")


def sweep_points(start: float, stop: float, step: float) -> int | None:
    """Points of one DC sweep as ngspice makes them: from start by step while not past stop
    (a last point within a millionth of a step of stop counts); None for a step of 0."""
    if step == 0 or (stop - start) * step < 0:
        return None if step == 0 else 1
    return int(math.floor((stop - start) / step + 1e-6)) + 1


@dataclass
class Block:
    """One ``wrdata`` of the waveform file: its columns and what fixes its rows."""

    columns: tuple[str, ...]
    rows: int | None
    analysis: str
    end_time: float | None = None


@dataclass
class Expected:
    """What a deck asks ngspice to report.

    Attributes
    ----------
    measures : tuple of str
        Scalar names (lower case) the deck prints or measures.
    blocks : list of Block
        The ``wrdata waves.txt`` writes in order (their rows add up with ``appendwrite``).
    append : bool
        Whether ``set appendwrite`` was in force at the writes.
    """

    measures: tuple[str, ...] = ()
    blocks: list[Block] = field(default_factory=list)
    append: bool = False

    @property
    def columns(self) -> tuple[str, ...]:
        """Every column asked for by any write (lower case), in order of first mention."""
        seen: dict[str, None] = {}
        for b in self.blocks:
            seen.update(dict.fromkeys(b.columns))
        return tuple(seen)

    @property
    def rows(self) -> int | None:
        """Rows of the waveform file when every write fixes its rows, else None."""
        if not self.blocks or any(b.rows is None for b in self.blocks):
            return None
        return sum(b.rows for b in self.blocks) if self.append else self.blocks[-1].rows


def _lines(deck: str) -> list[str]:
    """Deck lines with ``+`` continuations joined, comments and blank lines dropped, lower case."""
    out: list[str] = []
    for raw in deck.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
            continue
        out.append(line)
    return out


def _dc_rows(args: list[str]) -> int | None:
    """Rows of ``dc`` with ``args`` (one or two sources of start stop step)."""
    rows = 1
    for k in range(0, len(args) - 3, 4):
        values = [spice_number(a) for a in args[k + 1:k + 4]]
        if None in values:
            return None
        n = sweep_points(*values)
        if n is None:
            return None
        rows *= n
    return rows if len(args) >= 4 else None


def _tran(args: list[str]) -> tuple[float | None, float | None, float]:
    """(tstep, tstop, tstart) of ``tran`` arguments (None where unreadable)."""
    nums = [spice_number(a) for a in args if a != "uic"]
    tstep = nums[0] if nums else None
    tstop = nums[1] if len(nums) > 1 else None
    tstart = nums[2] if len(nums) > 2 and nums[2] is not None else 0.0
    return tstep, tstop, tstart


def expected_output(deck: str) -> Expected:
    """What ``deck`` asks ngspice to report (see the module text); pure.

    Parameters
    ----------
    deck : str
        The deck as run (netlist and ``.control`` block).
    """
    exp = Expected()
    measures: dict[str, None] = {}
    tran_card: tuple | None = None
    stop_at: float | None = None
    # the plot the next wrdata writes: (analysis, rows, end time)
    current: tuple[str, int | None, float | None] | None = None
    in_control = False
    for line in _lines(deck):
        words = line.split()
        head, args = words[0], words[1:]
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if head in (".meas", ".measure") or (in_control and head in ("meas", "measure")):
            if len(args) >= 2:
                measures[args[1]] = None
            continue
        if head == ".tran":
            tran_card = _tran(args)
            continue
        if not in_control:
            continue
        if head == "set" and args and args[0].startswith("appendwrite"):
            exp.append = True
        elif head == "unset" and args and args[0].startswith("appendwrite"):
            exp.append = False
        elif head == "stop" and len(args) >= 4 and args[:3] == ["when", "time", ">"]:
            stop_at = spice_number(args[3])
        elif head == "dc":
            current = ("dc", _dc_rows(args), None)
        elif head == "op":
            current = ("op", 1, None)
        elif head in ("tran", "run"):
            card = _tran(args) if head == "tran" else tran_card
            if head == "run" and card is None:
                continue
            tstep, tstop, tstart = card
            end = tstop if stop_at is None or tstop is None else min(stop_at, tstop)
            current = ("tran", None, end)
            tran_card = card
        elif head == "linearize" and current and current[0] == "tran" and tran_card:
            tstep, tstop, tstart = tran_card
            rows = int((tstop - tstart) / tstep + 1.5) if tstep and tstop is not None else None
            current = ("tran", rows, current[2])
        elif head == "print":
            for a in args:
                if _NAME.match(a) and a not in _PRINT_OPTIONS:
                    measures[a] = None
        elif head == "wrdata" and args and args[0] == WAVE_FILE:
            kind, rows, end = current or ("none", None, None)
            cols = tuple("".join(a.split()) for a in args[1:])
            if kind == "tran":
                cols = ("time",) + cols
            exp.blocks.append(Block(cols, rows, kind, end))
    exp.measures = tuple(measures)
    return exp


def shortfall(exp: Expected, measures: dict, waves: dict | None) -> str | None:
    """What the output of a run lacks of what its deck asks (one phrase), or None when it has it all.

    Parameters
    ----------
    exp : Expected
        :func:`expected_output` of the deck.
    measures : dict
        Scalars the run reported (lower-case names).
    waves : dict
        Columns of the waveform file (lower-case names to arrays); empty when there was none.
    """
    missing = [m for m in exp.measures if m not in measures]
    if missing:
        return (f"ngspice reported no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''} "
                f"({len(missing)} of the {len(exp.measures)} values the deck prints)")
    if not exp.blocks:
        return None
    waves = waves or {}
    if not waves:
        return f"ngspice wrote no data to {WAVE_FILE} (the deck writes {', '.join(exp.columns)})"
    lacking = [c for c in exp.columns if c not in waves]
    if lacking:
        return f"{WAVE_FILE} lacks column(s) {', '.join(lacking)} (has {', '.join(waves)})"
    lengths = {len(np.asarray(v)) for v in waves.values()}
    rows = max(lengths)
    if len(lengths) > 1:
        return f"{WAVE_FILE} has columns of {min(lengths)} and {rows} rows"
    want = exp.rows
    if want is not None and rows != want:
        return f"{WAVE_FILE} has {rows} rows, the deck asks for {want}"
    if want is None and rows < 2:
        return f"{WAVE_FILE} has {rows} row(s), not a waveform"
    last = exp.blocks[-1]
    if last.analysis == "tran" and last.end_time is not None and "time" in waves:
        t_end = float(np.asarray(waves["time"])[-1])
        if not t_end >= last.end_time * (1 - END_RTOL):
            return f"{WAVE_FILE} ends at {t_end:.6g} s, the deck runs to {last.end_time:.6g} s"
    return None
