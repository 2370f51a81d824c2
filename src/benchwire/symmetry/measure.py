"""Pure measurements of RF Distortion Analysis with Compact MOSFET Models (Bendix, Rakers and Wagh, CICC 2004): harmonic magnitudes, their log-log slopes, Gummel d2Id/dVx2
(at two difference steps, with its value converged to a zero step)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import BenchwireError

SLOPE_TOLERANCE = 0.15
"""Largest accepted distance of a fitted harmonic slope from its expected value (dB per dB)."""
EXPECTED_SLOPES = (1.0, 2.0, 3.0)
"""Expected slopes of H1, H2, H3 against the drive amplitude on a log-log scale."""
GUMMEL_LIMIT = 0.01
"""Largest accepted |d2Id/dVx2| at Vx = 0 as a fraction of its maximum over the window."""
GUMMEL_ORDER = 3
"""Order p of the one-sided difference's error on a smooth odd current, d(h) = d(0) + a*h**p + O(h**5):
the formula is exact for cubics and reads -h**3 f5 on a quintic (f5 the fifth derivative at 0), so
halving h divides the error by 2**p = 8. :func:`gummel_two_steps` extrapolates this term away."""

_GRID_RTOL = 1e-6  # relative to the step h: uniformity, the point at 0 and the mirror symmetry


@dataclass(frozen=True)
class Slope:
    """Straight line ln(y) = slope * ln(x) + intercept.

    Attributes
    ----------
    slope : float
        d ln(y) / d ln(x) (dimensionless; also dB per dB).
    intercept : float
        ln(y) at x = 1 in the units of x and y.
    max_residual : float
        Largest |ln(y) - fit| over the points (natural-log units; 0.01 is about 1 %).
    """

    slope: float
    intercept: float
    max_residual: float


@dataclass(frozen=True)
class Gummel:
    """Result of the Gummel symmetry test.

    Attributes
    ----------
    ratio : float
        max(|d2_plus|, |d2_minus|) / d2_max (dimensionless).
    d2_plus, d2_minus : float
        One-sided limits of d2Id/dVx2 at Vx = 0+ and 0- (S/V).
    d2_max : float
        Largest |d2Id/dVx2| over the window, central differences and both limits (S/V).
    """

    ratio: float
    d2_plus: float
    d2_minus: float
    d2_max: float


@dataclass(frozen=True)
class GummelSteps:
    """The Gummel figure at two difference steps, h and h/2, and its value converged to a zero step.

    Attributes
    ----------
    h : float
        The coarse step (V); the fine step is h/2.
    coarse, fine : Gummel
        The figure by one-sided differences at h and at h/2, each over its own grid (the window's
        points at steps h and h/2).
    d2_plus, d2_minus : float
        One-sided limits of d2Id/dVx2 at Vx = 0+ and 0- extrapolated to a zero step (S/V), each
        side with its sign: d(h/2) + (d(h/2) - d(h)) / (2**GUMMEL_ORDER - 1).
    d2_max : float
        Largest |d2Id/dVx2| over the window (S/V): the fine grid's, or an extrapolated limit if larger.
    ratio : float
        The converged figure max(|d2_plus|, |d2_minus|) / d2_max (dimensionless).
    gated : float
        max(ratio, fine.ratio) (dimensionless), the figure held to the bar: the converged value and
        the finer reading must both be inside it. When one is and the other is not, the verdict
        depends on the step: the readings have not converged at these steps, and the figure fails.
    """

    h: float
    coarse: Gummel
    fine: Gummel
    d2_plus: float
    d2_minus: float
    d2_max: float
    ratio: float
    gated: float


def _vector(values, name: str) -> np.ndarray:
    """``values`` as a finite 1-D float array, or a BenchwireError naming ``name``."""
    arr = np.asarray(values, dtype=float)
    if arr.ndim != 1:
        raise BenchwireError(f"{name} must be 1-D, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise BenchwireError(f"{name} holds non-finite values (NaN or inf)")
    return arr


def _count(value, name: str, minimum: int = 1) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise BenchwireError(f"{name} must be an integer >= {minimum}, got {value!r}")
    return int(value)


def harmonics_fft(current, n_harmonics: int = 3) -> np.ndarray:
    """Magnitudes of the first harmonics of one period of a periodic current, by FFT.

    Parameters
    ----------
    current : array_like, shape (N,)
        i(theta_k) at theta_k = 2*pi*k/N, k = 0..N-1: exactly one period, uniformly sampled,
        the end point (theta = 2*pi) not repeated (A). N >= 2*n_harmonics + 2.
    n_harmonics : int
        Number of harmonics to return.

    Returns
    -------
    numpy.ndarray, shape (n_harmonics,)
        |H_1| .. |H_n| with H_k = 2*|X_k|/N, X = numpy.fft.rfft(current) (A): the amplitude of
        the cosine of harmonic k.
    """
    n = _count(n_harmonics, "n_harmonics")
    i = _vector(current, "current")
    if i.size < 2 * n + 2:
        raise BenchwireError(f"current has {i.size} samples; {n} harmonics need at least {2 * n + 2}")
    return 2.0 * np.abs(np.fft.rfft(i)[1:n + 1]) / i.size


def harmonics_lsq(theta, current, n_harmonics: int = 3, fit_order: int = 12) -> np.ndarray:
    """Magnitudes of the first harmonics by a linear least-squares Fourier fit (independent of the FFT).

    The model is ``a_0 + sum_{k=1..fit_order} a_k cos(k theta) + b_k sin(k theta)``. On N uniform
    samples its columns are orthogonal for every k < N/2, so harmonics the model leaves out do not
    leak into the fitted ones and the result equals the FFT for any fit_order < N/2. On non-uniform
    samples the columns are not orthogonal: every harmonic of the signal above fit_order leaks into
    the fitted coefficients. fit_order must therefore cover the signal's harmonic content (12 is ample
    for a weakly non-linear drain current), not just the n_harmonics returned.

    Parameters
    ----------
    theta : array_like, shape (N,)
        Phase of each sample (rad); any order and spacing, repeated phases allowed.
    current : array_like, shape (N,)
        Current at each phase (A).
    n_harmonics : int
        Number of magnitudes returned (harmonics 1..n_harmonics).
    fit_order : int
        Highest harmonic held by the model, >= n_harmonics. Needs at least 2*fit_order + 1
        distinct phases (mod 2*pi).

    Returns
    -------
    numpy.ndarray, shape (n_harmonics,)
        sqrt(a_k**2 + b_k**2) for k = 1..n_harmonics (A).
    """
    n = _count(n_harmonics, "n_harmonics")
    order = _count(fit_order, "fit_order")
    if order < n:
        raise BenchwireError(f"fit_order {order} is below n_harmonics {n}")
    th = _vector(theta, "theta")
    i = _vector(current, "current")
    if th.shape != i.shape:
        raise BenchwireError(f"theta has shape {th.shape} but current has shape {i.shape}")
    distinct = np.unique(np.round(np.mod(th, 2 * np.pi), 12) % np.round(2 * np.pi, 12)).size
    if distinct < 2 * order + 1:
        raise BenchwireError(f"{distinct} distinct phases; a fit to harmonic {order} needs at least {2 * order + 1}")
    k = np.arange(1, order + 1)
    design = np.column_stack([np.ones_like(th), np.cos(np.outer(th, k)), np.sin(np.outer(th, k))])
    coef, _, rank, _ = np.linalg.lstsq(design, i, rcond=None)
    if rank < design.shape[1]:
        raise BenchwireError(f"Fourier fit to harmonic {order} is rank-deficient ({rank} of {design.shape[1]})")
    return np.hypot(coef[1:n + 1], coef[order + 1:order + n + 1])


def loglog_slope(x, y) -> Slope:
    """Least-squares straight line of ln(y) against ln(x).

    Parameters
    ----------
    x, y : array_like, shape (M,)
        Positive values, M >= 3 (two points always fit exactly, so their residual would say
        nothing), at least two distinct x. Any units; the slope does not depend on them.

    Returns
    -------
    Slope
        Slope, intercept and largest residual (natural-log units).
    """
    xs, ys = _vector(x, "x"), _vector(y, "y")
    if xs.shape != ys.shape:
        raise BenchwireError(f"x has shape {xs.shape} but y has shape {ys.shape}")
    if xs.size < 3:
        raise BenchwireError(f"log-log fit needs at least 3 points, got {xs.size}")
    for name, arr in (("x", xs), ("y", ys)):
        if np.any(arr <= 0):
            bad = int(np.flatnonzero(arr <= 0)[0])
            raise BenchwireError(f"log-log fit needs {name} > 0; {name}[{bad}] = {arr[bad]:g}")
    lx, ly = np.log(xs), np.log(ys)
    if np.ptp(lx) == 0:
        raise BenchwireError("log-log fit needs at least two distinct x values")
    slope, intercept = np.polyfit(lx, ly, 1)
    residual = float(np.max(np.abs(ly - (slope * lx + intercept))))
    return Slope(float(slope), float(intercept), residual)


def harmonic_slopes(amplitudes, magnitudes) -> np.ndarray:
    """Log-log slope of each harmonic's magnitude against the drive amplitude.

    Parameters
    ----------
    amplitudes : array_like, shape (n_amp,)
        Drive amplitudes A (V), positive.
    magnitudes : array_like, shape (n_amp, n_harm)
        |H_k| at each amplitude (A), positive.

    Returns
    -------
    numpy.ndarray, shape (n_harm,)
        d ln|H_k| / d ln A for each harmonic (dimensionless; dB per dB).
    """
    amps = _vector(amplitudes, "amplitudes")
    mags = np.asarray(magnitudes, dtype=float)
    if mags.ndim != 2 or mags.shape[0] != amps.size:
        raise BenchwireError(f"magnitudes must have shape ({amps.size}, n_harm), got {mags.shape}")
    slopes = []
    for k in range(mags.shape[1]):
        try:
            slopes.append(loglog_slope(amps, mags[:, k]).slope)
        except BenchwireError as exc:
            raise BenchwireError(f"harmonic H{k + 1}: {exc}") from None
    return np.array(slopes)


def _gummel_grid(vx, current) -> tuple[np.ndarray, np.ndarray, float, int]:
    """Checked (vx, current, step h, index of Vx = 0) for a symmetric uniform grid -m*h..m*h, m >= 3."""
    v, i = _vector(vx, "vx"), _vector(current, "current")
    if v.shape != i.shape:
        raise BenchwireError(f"vx has shape {v.shape} but current has shape {i.shape}")
    if v.size < 7:
        raise BenchwireError(f"Gummel grid needs at least 7 points (-3h..3h), got {v.size}")
    steps = np.diff(v)
    h = float(np.mean(steps))
    if h <= 0 or np.max(np.abs(steps - h)) > _GRID_RTOL * h:
        raise BenchwireError(f"vx must be uniform and increasing; steps range {steps.min():.6g}..{steps.max():.6g} V")
    zero = int(np.argmin(np.abs(v)))
    if abs(v[zero]) > _GRID_RTOL * h:
        raise BenchwireError(f"vx has no point at 0 (nearest {v[zero]:.6g} V)")
    if zero != (v.size - 1) // 2 or v.size % 2 == 0 or np.max(np.abs(v + v[::-1])) > _GRID_RTOL * h:
        raise BenchwireError(f"vx must be symmetric about 0 (-m*h..m*h); it runs {v[0]:.6g}..{v[-1]:.6g} V")
    return v, i, h, zero


def second_derivative(vx, current) -> tuple[np.ndarray, np.ndarray]:
    """Central second difference of the Gummel current at the interior points.

    Parameters
    ----------
    vx : array_like, shape (2m+1,)
        Uniform grid -m*h..m*h containing 0 (V), m >= 3.
    current : array_like, shape (2m+1,)
        Id at each vx (A).

    Returns
    -------
    vx_interior : numpy.ndarray, shape (2m-1,)
        vx[1:-1] (V).
    d2 : numpy.ndarray, shape (2m-1,)
        (i[k+1] - 2 i[k] + i[k-1]) / h**2 (S/V). At Vx = 0 this is exactly 0 for any odd current,
        kinked or not; see ``one_sided_second_derivatives``.
    """
    v, i, h, _ = _gummel_grid(vx, current)
    return v[1:-1], (i[2:] - 2.0 * i[1:-1] + i[:-2]) / h**2


def one_sided_second_derivatives(vx, current) -> tuple[float, float]:
    """One-sided limits of d2Id/dVx2 at Vx = 0+ and 0-.

    A central second difference at Vx = 0 is identically zero for ANY odd current (i[1] = -i[-1],
    i[0] = 0), so it cannot tell a smooth device from a kinked one. The one-sided limits can: a
    kinked odd current such as g*x + c*x*|x| has d2(0+) = 2c = -d2(0-) != 0, a smooth odd current
    has both near 0. Second-order one-sided formula (exact for cubics):
    f''(0+) ~ (2 f(0) - 5 f(h) + 4 f(2h) - f(3h)) / h**2, and the mirror with -h, -2h, -3h.

    Parameters
    ----------
    vx : array_like, shape (2m+1,)
        Uniform grid -m*h..m*h containing 0 (V), m >= 3.
    current : array_like, shape (2m+1,)
        Id at each vx (A).

    Returns
    -------
    d2_plus, d2_minus : float
        d2Id/dVx2 at 0+ and 0- (S/V).
    """
    _, i, h, z = _gummel_grid(vx, current)
    weights = np.array([2.0, -5.0, 4.0, -1.0])
    plus = float(weights @ i[z:z + 4]) / h**2
    minus = float(weights @ i[z - 3:z + 1][::-1]) / h**2
    return plus, minus


def gummel_ratio(vx, current) -> Gummel:
    """Gummel symmetry figure: |d2Id/dVx2| at 0 relative to its maximum over the window.

    Parameters
    ----------
    vx : array_like, shape (2m+1,)
        Uniform grid -m*h..m*h containing 0 (V), m >= 3.
    current : array_like, shape (2m+1,)
        Id at each vx (A); for a source-drain symmetric device an odd function of vx.

    Returns
    -------
    Gummel
        ratio = max(|d2(0+)|, |d2(0-)|) / d2_max, with d2_max the largest |d2| over the central
        differences at the interior points and the two one-sided limits. The window must show real
        curvature: for a (nearly) linear current d2_max is rounding noise and the ratio meaningless.
    """
    _, d2 = second_derivative(vx, current)
    plus, minus = one_sided_second_derivatives(vx, current)
    d2_max = float(max(np.max(np.abs(d2)), abs(plus), abs(minus)))
    if d2_max == 0:
        raise BenchwireError("d2Id/dVx2 is zero over the whole window (a linear current); "
                             "the Gummel ratio is undefined")
    return Gummel(max(abs(plus), abs(minus)) / d2_max, plus, minus, d2_max)


def gummel_two_steps(vx, current) -> GummelSteps:
    """Gummel figure at the steps h and h/2 of one sweep, and its value extrapolated to a zero step.

    The one-sided second difference at Vx = 0 (:func:`one_sided_second_derivatives`) reads the
    true one-sided limit plus an error that, for a smooth odd current, is -h**3 times the fifth
    derivative at 0: it falls by 2**3 = 8 when h is halved, so one step alone can read a smooth
    current as asymmetric. A kinked current (g*x + c*x*|x|, BSIM4's jump at Vds = 0) reads its
    finite limit 2c at every step. From the readings d(h) and d(h/2) of each side, Richardson's
    extrapolation e = d(h/2) + (d(h/2) - d(h)) / 7 removes the h**3 term: e is 0 for a smooth odd
    current and 2c for a kinked one, whatever the step.

    Parameters
    ----------
    vx : array_like, shape (2m+1,)
        Uniform grid -m*k..m*k containing 0 (V), m >= 6. Its step k is the fine step h/2; every
        other point (0 kept) makes the coarse grid at h = 2k.
    current : array_like, shape (2m+1,)
        Id at each vx (A).

    Returns
    -------
    GummelSteps
        Both readings, the extrapolated one-sided limits (S/V), the converged ratio and the gated
        figure max(converged ratio, fine reading's ratio).
    """
    v, i, k, zero = _gummel_grid(vx, current)
    if zero < 6:
        raise BenchwireError(f"two-step Gummel grid needs at least 13 points (-6k..6k), got {v.size}")
    start = zero % 2
    coarse = gummel_ratio(v[start::2], i[start::2])
    fine = gummel_ratio(v, i)
    scale = 2.0 ** GUMMEL_ORDER - 1.0
    plus = fine.d2_plus + (fine.d2_plus - coarse.d2_plus) / scale
    minus = fine.d2_minus + (fine.d2_minus - coarse.d2_minus) / scale
    d2_max = max(fine.d2_max, abs(plus), abs(minus))
    ratio = max(abs(plus), abs(minus)) / d2_max
    return GummelSteps(h=2.0 * k, coarse=coarse, fine=fine, d2_plus=plus, d2_minus=minus, d2_max=d2_max,
                       ratio=ratio, gated=max(ratio, fine.ratio))


def _prefix(label: str) -> str:
    return f"{label}: " if label else ""


def slope_failures(slopes, expected=EXPECTED_SLOPES, tolerance: float = SLOPE_TOLERANCE, label: str = "") -> list[str]:
    """Harmonic slopes farther than ``tolerance`` from the expected ones.

    Parameters
    ----------
    slopes : array_like, shape (n,)
        Fitted slopes of H1..Hn (dimensionless).
    expected : sequence of float, length n
        Expected slopes (default 1, 2, 3).
    tolerance : float
        Largest accepted |slope - expected|.
    label : str
        Prefix of each message (device, corner...).

    Returns
    -------
    list of str
        One message per failing harmonic (a non-finite slope fails); empty when all pass.
    """
    s = np.asarray(slopes, dtype=float)
    if s.shape != (len(expected),):
        raise BenchwireError(f"{_prefix(label)}{s.size} slopes for {len(expected)} expected values")
    out = []
    for k, (got, want) in enumerate(zip(s, expected), start=1):
        off = abs(got - want)
        if not off <= tolerance:
            out.append(f"{_prefix(label)}H{k} slope {got:.4f} is {off:.4f} from {want:g} (tolerance {tolerance:g})")
    return out


def gummel_failures(ratio: float, limit: float = GUMMEL_LIMIT, label: str = "") -> list[str]:
    """Gummel ratio above ``limit``.

    Parameters
    ----------
    ratio : float
        ``Gummel.ratio`` (dimensionless).
    limit : float
        Largest accepted ratio (default 0.01, i.e. 1 %).
    label : str
        Prefix of the message.

    Returns
    -------
    list of str
        One message when the ratio exceeds the limit (or is not finite); empty when it passes.
    """
    if not ratio <= limit:
        return [f"{_prefix(label)}|d2Id/dVx2| at Vx = 0 is {100 * ratio:.3g} % of its maximum "
                f"(limit {100 * limit:.3g} %)"]
    return []


def gummel_steps_failures(g: GummelSteps, limit: float = GUMMEL_LIMIT, label: str = "") -> list[str]:
    """Two-step Gummel figure out of the bar: the converged value, or a finer reading that disagrees.

    Parameters
    ----------
    g : GummelSteps
        The readings at h and h/2 and the converged value (dimensionless ratios).
    limit : float
        Largest accepted ratio (default 0.01, i.e. 1 %), for the converged value and the reading
        at h/2 alike.
    label : str
        Prefix of the message.

    Returns
    -------
    list of str
        One message when the converged ratio exceeds the limit (a kink: the readings stay up at
        both steps), or when it is inside but the reading at h/2 is not (the readings have not
        converged at these steps); a non-finite value fails. Empty when both are inside.
    """
    readings = (f"reads {100 * g.coarse.ratio:.3g} % at h = {1e3 * g.h:g} mV and {100 * g.fine.ratio:.3g} % "
                f"at h/2 = {5e2 * g.h:g} mV")
    if not g.ratio <= limit:
        return [f"{_prefix(label)}|d2Id/dVx2| at Vx = 0 converges to {100 * g.ratio:.3g} % of its maximum "
                f"({readings}; limit {100 * limit:.3g} %)"]
    if not g.fine.ratio <= limit:
        return [f"{_prefix(label)}|d2Id/dVx2| at Vx = 0 is not converged at these steps: it extrapolates to "
                f"{100 * g.ratio:.3g} % of its maximum but {readings} (limit {100 * limit:.3g} %)"]
    return []
