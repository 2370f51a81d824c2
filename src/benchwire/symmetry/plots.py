"""PNG figures of the tests of RF Distortion Analysis with Compact MOSFET Models (Bendix, Rakers and Wagh, CICC 2004): harmonics against drive (Fig. 2/3) and d2Id/dVx2 (Fig. 8)."""
from __future__ import annotations

import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import BenchwireError
from ..fsutil import PNG_VALUES_KEY, sha256_of, write_atomic
from ..interrupts import held

#: Steps of an axis's data span that a plot's values digest resolves: finer than the pixels of the
#: 7 x 5 in, 100 dpi figure's axes (about 600 x 400), far coarser than the last digits of a value
#: that differ from machine to machine.
PLOT_STEPS = 1000
#: A one-sided limit of d2Id/dVx2 at Vx = 0 below this fraction of its curve's largest |d2Id/dVx2| is
#: labelled as a bound: a smooth curve's is zero, and its digits are the difference formula's noise.
D2_NOISE = 1e-3

_MARKERS = ("o", "s", "^", "v", "D")
_LINES = ("-", "--", ":", "-.")


@dataclass(frozen=True)
class GummelSeries:
    """One curve of ``plot_gummel``.

    Attributes
    ----------
    label : str
        Legend text (device, model).
    vx : array_like
        Vx of each d2 value (V).
    d2 : array_like
        d2Id/dVx2 (S/V).
    d2_plus, d2_minus : float, optional
        One-sided limits at Vx = 0+ and 0- (S/V), drawn as markers at 0.
    """

    label: str
    vx: object
    d2: object
    d2_plus: float | None = None
    d2_minus: float | None = None


def _figure(title: str):
    """A fresh Agg figure and its axes; no pyplot, so no global state."""
    with held():  # Ctrl-C inside a C extension's import would come out as an ImportError
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure

    fig = Figure(figsize=(7.0, 5.0), dpi=100, layout="constrained")
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    ax.set_title(title, fontsize=10)
    ax.grid(True, color="0.85", linewidth=0.6)
    return fig, ax


def plot_step(values) -> float:
    """The step a plot resolves on an axis holding ``values``: their span / PLOT_STEPS, to one
    significant digit (so that noise in the span does not move it); 1 for a span of 0."""
    v = np.asarray(values, dtype=float)
    span = float(np.max(v) - np.min(v)) if v.size else 0.0
    return float(f"{span / PLOT_STEPS:.0e}") if span > 0 else 1.0


def plotted(values, step: float) -> list[int]:
    """``values`` in whole ``step`` s, as the plot shows them (for its values digest)."""
    return np.rint(np.asarray(values, dtype=float) / step).astype(int).ravel().tolist()


def _save(fig, path, write=write_atomic, digest: str | None = None) -> Path:
    """Write ``fig`` as PNG with ``write(path, data)`` (by default through a temporary name and a rename),
    with ``digest`` (of what the plot shows) as the text chunk ``benchwire-values``."""
    buf = io.BytesIO()
    meta = {"Software": None} | ({PNG_VALUES_KEY: digest} if digest else {})
    fig.savefig(buf, format="png", metadata=meta)
    write(Path(path), buf.getvalue())
    return Path(path)


def plot_harmonics(path, amplitudes, series, title: str, write=write_atomic) -> Path:
    """Harmonic magnitudes against drive amplitude on dB scales, with fitted slope lines (paper Fig. 2/3).

    Parameters
    ----------
    path : str or pathlib.Path
        PNG to write.
    amplitudes : array_like, shape (n_amp,)
        Drive amplitudes A (V), positive; plotted as 20*log10(A / 1 V).
    series : list of (str, array_like (n_amp, n_harm), array_like (n_harm,))
        (label, magnitudes |H_k| (A), fitted slopes). Magnitudes are plotted as 20*log10(|H| / 1 A);
        each slope as a straight line through the data's mean at that slope.
    title : str
        Figure title.

    Returns
    -------
    pathlib.Path
        ``path``.
    """
    amps = np.asarray(amplitudes, dtype=float)
    if amps.ndim != 1 or np.any(amps <= 0):
        raise BenchwireError(f"{path}: amplitudes must be a 1-D array of positive values")
    x = 20 * np.log10(amps)
    fig, ax = _figure(title)
    n_curve = 0
    shown: list[tuple[str, np.ndarray]] = []
    for s, (label, magnitudes, slopes) in enumerate(series):
        mags, slopes = np.asarray(magnitudes, dtype=float), np.asarray(slopes, dtype=float)
        if mags.ndim != 2 or mags.shape[0] != amps.size or slopes.shape != (mags.shape[1],):
            raise BenchwireError(f"{path}: series {label!r} has magnitudes {mags.shape} and slopes {slopes.shape} "
                                 f"for {amps.size} amplitudes")
        if np.any(mags <= 0):
            raise BenchwireError(f"{path}: series {label!r} has a non-positive magnitude (no dB value)")
        for k in range(mags.shape[1]):
            y = 20 * np.log10(mags[:, k])
            colour, n_curve = f"C{n_curve % 10}", n_curve + 1
            ax.plot(x, y, _MARKERS[k % len(_MARKERS)], color=colour, markersize=5, linestyle="none")
            # 20 log10 on both axes, so a slope of p in ln/ln is p in dB/dB.
            fit = np.mean(y) + slopes[k] * (x - np.mean(x))
            text = f"{label} H{k + 1} slope {slopes[k]:.2f}"
            ax.plot(x, fit, _LINES[s % len(_LINES)], color=colour,
                    linewidth=1.2, marker=_MARKERS[k % len(_MARKERS)], markevery=[], label=text)
            shown += [(text, y), (text, fit)]
    ax.set_xlabel("drive amplitude A, dB re 1 V")
    ax.set_ylabel("|H_k|, dB re 1 A")
    ax.legend(fontsize=7)
    xs, ys = plot_step(x), plot_step(np.concatenate([y for _, y in shown]))
    digest = sha256_of(title, repr(plotted(x, xs)), *(f"{t}:{plotted(y, ys)!r}" for t, y in shown))
    return _save(fig, path, write, digest)


def plot_gummel(path, series, title: str, write=write_atomic) -> Path:
    """d2Id/dVx2 against Vx for the Gummel symmetry test (paper Fig. 8).

    Parameters
    ----------
    path : str or pathlib.Path
        PNG to write.
    series : list of GummelSeries or tuple
        (label, vx (V), d2 (S/V)) or (label, vx, d2, d2_plus, d2_minus); the one-sided limits at
        0+ and 0- (S/V) are drawn as markers at Vx = 0.
    title : str
        Figure title.

    Returns
    -------
    pathlib.Path
        ``path``.
    """
    fig, ax = _figure(title)
    shown: list[tuple[str, np.ndarray, np.ndarray]] = []
    for item in series:
        s = item if isinstance(item, GummelSeries) else GummelSeries(*item)
        vx, d2 = np.asarray(s.vx, dtype=float), np.asarray(s.d2, dtype=float)
        if vx.ndim != 1 or vx.shape != d2.shape:
            raise BenchwireError(f"{path}: series {s.label!r} has vx {vx.shape} and d2 {d2.shape}")
        line, = ax.plot(1e3 * vx, d2, ".-", markersize=3, linewidth=1.0, label=s.label)
        shown.append((s.label, 1e3 * vx, d2))
        top = float(np.max(np.abs(d2))) if d2.size else 0.0
        for value, marker, side in ((s.d2_plus, ">", "0+"), (s.d2_minus, "<", "0-")):
            if value is not None:
                text = d2_label(s.label, side, value, top)
                ax.plot([0.0], [value], marker, color=line.get_color(), markersize=8, linestyle="none", label=text)
                shown.append((text, np.zeros(1), np.array([value])))
    ax.axvline(0, color="0.6", linewidth=0.6)
    ax.set_xlabel("Vx, mV")
    ax.set_ylabel("d2Id/dVx2, S/V")
    ax.legend(fontsize=7)
    xs = plot_step(np.concatenate([x for _, x, _ in shown])) if shown else 1.0
    ys = plot_step(np.concatenate([y for _, _, y in shown])) if shown else 1.0
    digest = sha256_of(title, *(f"{t}:{plotted(x, xs)!r}:{plotted(y, ys)!r}" for t, x, y in shown))
    return _save(fig, path, write, digest)


def d2_label(label: str, side: str, value: float, top: float) -> str:
    """Legend text of a one-sided limit at Vx = 0: its value, or a bound when it is below
    D2_NOISE of its curve's largest |d2Id/dVx2| ``top`` (S/V), where its digits are noise."""
    if abs(value) < D2_NOISE * top:
        return f"{label} |d2({side})| < {100 * D2_NOISE:g} % of its max"
    return f"{label} d2({side}) = {value:.3g} S/V"
