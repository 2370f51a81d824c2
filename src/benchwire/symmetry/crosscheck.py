"""The symmetry bench's independent checks as verdicts on their figures (pure functions).

FFT against least-squares harmonics, quasi-static against transient harmonics, the Gummel sweep's
one-sided limits against separate operating points, and one-sided polynomial fits against the
converged Gummel ratio. Each verdict names the item of its worst figure; a figure that is not a
finite number is the worst and fails.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

#: FFT against least-squares harmonics: largest |lsq / fft - 1| over every result of a device size.
LSQ_TOL = 1e-6
#: Quasi-static against ngspice transient harmonics at one amplitude: largest |transient / quasi-static - 1|.
TRAN_TOL = 0.01
#: The Gummel sweep's one-sided limits against separate operating points: largest |difference| over
#: the window's largest |d2Id/dVx2|.
GUMMEL_OP_TOL = 0.02
#: One-sided polynomial fits against the converged Gummel ratio: their ratios may differ by this
#: fraction of the converged ratio or by FIT_ABS (of the maximum), whichever is larger.
FIT_REL = 0.2
FIT_ABS = 0.002


@dataclass(frozen=True)
class Verdict:
    """One independent check.

    Attributes
    ----------
    ok : bool
        The worst figure is within its bar.
    worst : float
        The worst figure (dimensionless; ``inf`` when one is not a finite number).
    where : str
        The item it belongs to.
    """

    ok: bool
    worst: float
    where: str


def _finite_or_inf(x) -> np.ndarray:
    x = np.abs(np.asarray(x, float))
    return np.where(np.isfinite(x), x, np.inf)


def worst_deviation(values, reference) -> tuple[float, int]:
    """Largest ``|values / reference - 1|`` and its flat index (a non-finite ratio is ``inf``).

    Parameters
    ----------
    values, reference : array_like
        Same shape, any units (the same for both).
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        dev = _finite_or_inf(np.asarray(values, float) / np.asarray(reference, float) - 1.0).ravel()
    k = int(np.argmax(dev))
    return float(dev[k]), k


def _verdict(figures: dict[str, float], tol: float) -> Verdict:
    if not figures:
        raise ValueError("no figure to judge")
    names = list(figures)
    vals = _finite_or_inf([figures[n] for n in names])
    k = int(np.argmax(vals))
    return Verdict(bool(vals[k] <= tol), float(vals[k]), names[k])


def lsq_verdict(errors: dict[str, float], tol: float = LSQ_TOL) -> Verdict:
    """FFT against least-squares harmonics over every result (item name -> its ``lsq_error``)."""
    return _verdict(errors, tol)


def transient_verdict(transient, quasi_static, tol: float = TRAN_TOL) -> Verdict:
    """Harmonic magnitudes of an ngspice transient against the quasi-static ones (A), item ``H<k>``."""
    dev, k = worst_deviation(transient, quasi_static)
    return Verdict(bool(dev <= tol), dev, f"H{k + 1}")


def op_verdict(op, sweep, d2_max: float, tol: float = GUMMEL_OP_TOL) -> Verdict:
    """One-sided d2Id/dVx2 limits from operating points against the sweep's (S/V), over ``d2_max``.

    ``op`` and ``sweep`` are ``((plus, minus) at h, (plus, minus) at h/2)``; items ``0+ at h``,
    ``0- at h``, ``0+ at h/2``, ``0- at h/2``.
    """
    figures = {}
    for step, o, w in zip(("h", "h/2"), op, sweep):
        for side, a, b in zip(("0+", "0-"), o, w):
            figures[f"{side} at {step}"] = abs(a - b) / d2_max
    return _verdict(figures, tol)


def fit_verdict(ratio_fit: float, ratio: float, rel: float = FIT_REL, floor: float = FIT_ABS) -> Verdict:
    """The Gummel ratio by one-sided polynomial fits against the converged one: agreement within
    ``max(rel * ratio, floor)``; ``worst`` is the difference over that allowance."""
    allowed = max(rel * abs(ratio), floor)
    (dev,) = _finite_or_inf([(ratio_fit - ratio) / allowed])
    return Verdict(bool(dev <= 1.0), float(dev), "fit")
