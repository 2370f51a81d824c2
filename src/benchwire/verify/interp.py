"""NLDM table look-up as an STA tool does it: bilinear in the index values, linear extrapolation."""
from __future__ import annotations

import numpy as np


def _bracket(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower cell index and fractional position of ``x`` (extrapolates past the ends)."""
    n = index.size
    if n == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(index, x) - 1, 0, n - 2))
    return i, (x - index[i]) / (index[i + 1] - index[i])


def table_lookup(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of a 2-D NLDM table at (x1, x2).

    Parameters
    ----------
    index_1, index_2 : array_like
        Increasing axes (e.g. input transition in s, load in F).
    values : array_like
        Shape ``(len(index_1), len(index_2))``.
    x1, x2 : float
        Query point, same units as the axes.
    """
    i1 = np.asarray(index_1, float)
    i2 = np.asarray(index_2, float)
    v = np.asarray(values, float)
    if v.shape != (i1.size, i2.size):
        raise ValueError(f"table shape {v.shape} does not match axes ({i1.size}, {i2.size})")
    i, a = _bracket(i1, x1)
    j, b = _bracket(i2, x2)
    if i1.size == 1:
        row = v[0]
        return float(row[j] + b * (row[j + 1] - row[j])) if i2.size > 1 else float(row[0])
    if i2.size == 1:
        return float(v[i, 0] + a * (v[i + 1, 0] - v[i, 0]))
    return float(
        (1 - a) * (1 - b) * v[i, j]
        + a * (1 - b) * v[i + 1, j]
        + (1 - a) * b * v[i, j + 1]
        + a * b * v[i + 1, j + 1]
    )


def line_lookup(index_1, values, x1: float) -> float:
    """Value of a 1-D table (over ``index_1`` alone) at ``x1``: linear, extrapolating past the ends.

    Parameters
    ----------
    index_1 : array_like
        Increasing axis (input transition, s).
    values : array_like
        Shape ``(len(index_1),)``.
    """
    i1 = np.asarray(index_1, float)
    v = np.asarray(values, float)
    if v.shape != (i1.size,):
        raise ValueError(f"table shape {v.shape} does not match axis ({i1.size},)")
    i, a = _bracket(i1, x1)
    return float(v[0]) if i1.size == 1 else float(v[i] + a * (v[i + 1] - v[i]))


def lookup(tables: dict, name: str, transition: float, load: float) -> float:
    """Table ``name`` of an arc's ``tables`` at (transition, load): 2-D, or 1-D (load unused) for an
    arc without ``index_2``."""
    if "index_2" not in tables:
        return line_lookup(tables["index_1"], tables[name], transition)
    return table_lookup(tables["index_1"], tables["index_2"], tables[name], transition, load)
