"""Oscillation frequency of a sampled waveform from its threshold crossings."""
from __future__ import annotations

import numpy as np

from ..errors import CheckError


def rising_crossings(t: np.ndarray, v: np.ndarray, vth: float) -> np.ndarray:
    """Times (s) where ``v`` crosses ``vth`` upward, linearly interpolated.

    Parameters
    ----------
    t : array of float
        Strictly increasing sample times (s).
    v : array of float
        Samples (V), same length as ``t``.
    vth : float
        Threshold (V).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and voltage must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size > 1 and np.any(np.diff(t) <= 0):
        raise ValueError("time samples must be strictly increasing")
    below = v[:-1] < vth
    above = v[1:] >= vth
    idx = np.nonzero(below & above)[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (vth - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def ring_frequency(t: np.ndarray, v: np.ndarray, vth: float, *, settle: int = 3, periods: int = 10) -> float:
    """Frequency (Hz) of an oscillating waveform over its last ``periods`` periods.

    The first ``settle`` periods after start-up are never used: the window is
    the last ``periods`` whole periods between rising crossings of ``vth``, and
    at least ``settle`` periods must precede it.

    Parameters
    ----------
    t : array of float
        Sample times (s), strictly increasing.
    v : array of float
        Node voltage (V).
    vth : float
        Crossing threshold (V), normally mid-rail.
    settle : int
        Start-up periods to discard (count, not time).
    periods : int
        Periods to average over (count, not time).

    Returns
    -------
    float
        Frequency in Hz.

    Raises
    ------
    CheckError
        When the waveform has fewer than ``settle + periods`` whole periods.
    ValueError
        On malformed arrays or counts.
    """
    if settle < 0 or periods < 1:
        raise ValueError(f"settle must be >= 0 and periods >= 1, got {settle}, {periods}")
    cross = rising_crossings(t, v, vth)
    have = max(cross.size - 1, 0)
    if have < settle + periods:
        raise CheckError(
            f"waveform has {have} whole period(s) at {vth} V; need {settle} to settle + {periods} to measure"
        )
    window = cross[-(periods + 1):]
    return periods / float(window[-1] - window[0])


def count_periods(t: np.ndarray, v: np.ndarray, vth: float) -> int:
    """Number of whole periods (between rising crossings of ``vth``) in a waveform."""
    return max(rising_crossings(t, v, vth).size - 1, 0)
