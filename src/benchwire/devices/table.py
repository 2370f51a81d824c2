"""Source-drain symmetric FET current tables fitted to the sweeps, and the mirrored fault table.

The form (n-type coordinates, voltages relative to the bulk, see :mod:`.sweep`)::

    Id = D(vg, vs, vd) * M(vg, vm, w) + J(vd)
    D  = F(vg, vd) - F(vg, vs),   F(vg, v) = -(integral of g(vg, u) du from v to V_HI)
    vm = (vs + vd) / 2,           w = (vd - vs)**2

* ``g`` is the kit's channel conductance at Vds = 0 with the channel at potential ``u``
  (body-referenced). ``D`` is the long-channel current of a body-referenced charge-sheet
  model, exact for any g: odd under swapping source and drain and as smooth as F.
* ``M`` is an even correction (velocity saturation, channel-length modulation, DIBL): it
  depends on Vds only through w = Vds**2, so ``Id`` is odd in Vds and smooth through
  Vds = 0 by construction, whatever the fit (Gummel: d2Id/dVx2 = 0 at Vx = 0).
* ``J`` is the junction current of the drain terminal (symmetric part of the terminal
  currents at Vds = 0); it is a function of that terminal's own voltage.

Knots and why:

* F: a cubic spline interpolating g on the 50 mV node grid in u, integrated exactly
  (quartic pieces, C3 in v), and a cubic interpolating spline in vg.
* M is fitted node by node, (vg, vm) on the 50 mV grid, in two forms whose coefficients are
  then interpolated by cubic splines in (vg, vm), and blended by the node's inversion:
  ``M = lam * M_window + (1 - lam) * exp(L)``, ``lam`` a C2 smoothstep of the Vds = 0
  conductance from 30 % to 60 % of its on-value.
  - The window form (above threshold, where the harmonic bench lives): M is ``m0 + m1 w``
    for |Vds| <= 0.7 V (the *window*), fitted to the window's points alone and held through
    the point at its end, continued by
    ``(w - W1)**2`` and cubic truncated powers at |Vds| = 0.7 ... 2.4 V (C1 at the window's
    end, so M can bend at once where saturation starts). The kit's BSIM4 current has a term
    in |Vds| * Vds at Vds = 0 (its kink); a correction linear in Vds**2 cannot follow it, so
    the window trades a few per cent near Vds = 0 for a cubic leading nonlinearity: the
    third harmonic grows as A**3 over the bench's amplitudes (0.16 to 0.44 V).
  - The log form (near and below threshold): log M as cubic B-splines in
    ``s = sqrt(Vds**2 + EPS**2) - EPS`` (EPS = 10 mV, knots 0, 10, 25, 50, 100 mV ... 2.8 V),
    log M(0) = 0 held (D already has the kit's conductance at Vds = 0). It follows the
    DIBL kink of the subthreshold current to within the 10 mV rounding and interpolates an
    exponential dependence on the biases in log space.
"""
from __future__ import annotations

import hashlib
import io
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline, make_interp_spline

from ..errors import BenchwireError
from ..fsutil import write_atomic
from .sweep import H_STEP, V_HI, V_LO, DeviceSpec, SweepData

#: End of the window (V of |Vds|): above the harmonic bench's largest amplitude, 0.44 V, with
#: margin. Measured (W = 1 um, L = 0.15 um, Vg = 1.8 V; line held through the window's end):
#: windows of 0.5, 0.6, 0.7 V give the pfet_01v8 table third-harmonic slopes of 2.86, 2.88,
#: 3.04 (the bar is 3 +- 0.15), and the nfet_01v8 table a worst error on the inverter's
#: pull-down (vs = 0, vg = 1.8 V) of 2.6, 3.1, 4.7 %: the wider window, with margin on the
#: users' acceptance, at a price inside the table's own bars.
WINDOW = 0.7
#: End of the window in w = Vds**2 (V^2).
W1 = WINDOW ** 2
#: Rounding (V) of |Vds| in the log form's variable s = sqrt(Vds**2 + EPS**2) - EPS.
EPS = 0.01
#: Knots (V) in s of the log form's cubic B-splines (clamped at both ends).
S_KNOTS = (0.0, 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.2,
           float(np.hypot(V_HI - V_LO, 0.01) - 0.01))
#: |Vds| knots (V) of the window form's cubic truncated powers beyond the window.
OUTER_KNOTS = (0.7, 0.75, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4)
#: Largest w of the box (V^2), scale of the outer basis.
W_MAX = (V_HI - V_LO) ** 2
#: The blend between the forms: the window form's weight rises smoothly from 0 to 1 as the
#: node's Vds = 0 conductance goes from BLEND[0] to BLEND[1] of the on-value.
BLEND = (0.3, 0.6)
#: Points whose channel current is below this fraction of the on-current are not fitted.
FLOOR = 1e-9
#: Relative weight of points below 1 % of the on-current (subthreshold) in the window fits.
WEAK_WEIGHT = 0.3
#: Ridge of the outer fit of the window form.
RIDGE_OUTER = 1e-8
#: Second-difference penalty on the log form's coefficients (smooth continuation where a
#: node has no data).
SMOOTH_LOG = 1e-3
#: Fewest window points a window fit needs.
MIN_WINDOW = 6
#: The on-state bias (V, n-type coordinates) defining the on-current and on-conductance.
VDD = 1.8

_OUTER_W = np.asarray(OUTER_KNOTS) ** 2
_S_T = np.r_[[S_KNOTS[0]] * 3, S_KNOTS, [S_KNOTS[-1]] * 3]
#: Columns of the window form: 1, w, (w - W1)^2, cubic truncated powers beyond W1.
N_LIN = 3 + len(OUTER_KNOTS)
#: Columns of the log form: cubic B-splines in s.
N_S = len(_S_T) - 4


def window_basis(w: np.ndarray) -> np.ndarray:
    """Window-form basis at ``w`` = Vds**2 (V^2): shape (n, N_LIN)."""
    w = np.asarray(w, float)
    d = np.clip(w - W1, 0.0, None)
    cols = [np.ones_like(w), w, d ** 2 / (W_MAX - W1) ** 2]
    cols += [np.clip(w - wk, 0.0, None) ** 3 / (W_MAX - wk) ** 3 for wk in _OUTER_W]
    return np.stack(cols, axis=1)


def s_basis(w: np.ndarray) -> np.ndarray:
    """Log-form basis at ``w`` = Vds**2 (V^2): cubic B-splines in s, shape (n, N_S)."""
    s = np.sqrt(np.asarray(w, float) + EPS ** 2) - EPS
    return BSpline.design_matrix(np.clip(s, _S_T[0], _S_T[-1]), _S_T, 3).toarray()


def blend(r: np.ndarray) -> np.ndarray:
    """Weight of the window form at conductance ratio ``r`` (C2 smoothstep from BLEND[0] to BLEND[1])."""
    x = np.clip((np.asarray(r, float) - BLEND[0]) / (BLEND[1] - BLEND[0]), 0.0, 1.0)
    return x ** 3 * (10 - 15 * x + 6 * x * x)


def _rows(x: np.ndarray, t: np.ndarray, k: int) -> tuple[np.ndarray, np.ndarray]:
    """First basis index and the k+1 basis values of a B-spline (knots t, degree k) at each x."""
    x = np.clip(np.atleast_1d(np.asarray(x, float)).ravel(), t[k], t[-k - 1])
    dm = BSpline.design_matrix(x, t, k).tocsr()
    n = len(x)
    if dm.nnz != n * (k + 1):
        raise BenchwireError("B-spline design matrix without k+1 entries per row")
    idx = dm.indices.reshape(n, k + 1)
    order = np.argsort(idx, axis=1)
    return np.take_along_axis(idx, order, 1)[:, 0], np.take_along_axis(dm.data.reshape(n, k + 1), order, 1)


def _tensor2(coef: np.ndarray, ta: np.ndarray, ka: int, tb: np.ndarray, kb: int,
             a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """Evaluate a 2-D tensor B-spline with trailing value axes: coef (na, nb, ...) at (a, b)."""
    ia, va = _rows(a, ta, ka)
    ib, vb = _rows(b, tb, kb)
    out = 0.0
    for p in range(ka + 1):
        for q in range(kb + 1):
            wgt = va[:, p] * vb[:, q]
            term = coef[ia + p, ib + q]
            out = out + (wgt.reshape(-1, *([1] * (term.ndim - 1))) * term)
    return out


def interp2(v: np.ndarray, values: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Cubic interpolating tensor spline of ``values[i, j, ...]`` on the grid v x v: (ta, tb, coef)."""
    sa = make_interp_spline(v, values, k=3, axis=0)
    sb = make_interp_spline(v, sa.c, k=3, axis=1)
    # make_interp_spline keeps the coefficients of its axis first: put them back second.
    return sa.t, sb.t, np.moveaxis(sb.c, 0, 1)


class _Terminals:
    """Range check, junction and drain currents shared by the tables (``spec``, ``t_j``, ``c_j``
    and ``channel`` come from the subclass)."""

    label = "table"

    def check_range(self, **volts: np.ndarray) -> None:
        """Raise when a voltage lies outside the table's box (V_LO..V_HI, n-type coordinates)."""
        for name, x in volts.items():
            x = np.asarray(x, float)
            bad = (x < V_LO - 1e-9) | (x > V_HI + 1e-9) | ~np.isfinite(x)
            if bad.any():
                raise BenchwireError(f"{self.label} {self.spec.name}: {name} = {x[bad][0]:.6g} V outside the "
                                     f"table's range {V_LO}..{V_HI} V (n-type, relative to the bulk)")

    def junction(self, v: np.ndarray) -> np.ndarray:
        """Junction current (A) into a terminal at ``v`` (V)."""
        return BSpline(self.t_j, self.c_j, 3)(np.asarray(v, float))

    def drain(self, vg, vs, vd) -> np.ndarray:
        """Current (A) into the drain terminal, n-type coordinates (V): channel plus junction."""
        vd = np.ravel(np.asarray(vd, float))
        return self.channel(vg, vs, vd) + self.junction(vd)

    def drain_current(self, vd, vg, vs, vb=0.0) -> np.ndarray:
        """Current (A) into the drain of the kit device at terminal voltages (V)."""
        p = self.spec.polarity
        vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(x, float) for x in (vd, vg, vs, vb)))
        return p * self.drain(p * (vg - vb), p * (vs - vb), p * (vd - vb))


@dataclass
class DeviceTable(_Terminals):
    """A fitted current table of one device and size (n-type coordinates inside).

    Attributes
    ----------
    spec : DeviceSpec
    v : ndarray
        Node voltages (V).
    tg_f, tv_f, c_f : ndarray
        F as a tensor spline: cubic in vg (knots ``tg_f``), quartic in v (``tv_f``).
    t_j, c_j : ndarray
        Cubic spline of the junction current J(v) (A).
    tg_m, tm_m : ndarray
        Knots in vg and vm of M's coefficient splines.
    c_lin, c_log : ndarray
        Coefficients (cubic tensor splines in vg, vm) of the window form (N_LIN columns)
        and of the log form (N_S columns).
    tu_g, c_g : ndarray
        The Vds = 0 conductance as a tensor spline (knots tg_f in vg, tu_g in u), for the blend.
    g_on, i_on : float
        Conductance at Vds = 0 (S) and channel current (A) at the on-state bias.
    strong_nodes, weak_nodes : int
        How many nodes had a window fit and a log fit (for the report).
    """

    spec: DeviceSpec
    v: np.ndarray
    tg_f: np.ndarray
    tv_f: np.ndarray
    c_f: np.ndarray
    t_j: np.ndarray
    c_j: np.ndarray
    tg_m: np.ndarray
    tm_m: np.ndarray
    c_lin: np.ndarray
    c_log: np.ndarray
    tu_g: np.ndarray
    c_g: np.ndarray
    g_on: float
    i_on: float
    strong_nodes: int = 0
    weak_nodes: int = 0
    source: str = field(default="")

    # -- evaluation, n-type coordinates -------------------------------------------------
    def F(self, vg: np.ndarray, v: np.ndarray) -> np.ndarray:
        """F(vg, v) (A): minus the integral of the Vds = 0 conductance from v to V_HI."""
        return _tensor2(self.c_f, self.tg_f, 3, self.tv_f, 4, vg, v)

    def g(self, vg: np.ndarray, u: np.ndarray) -> np.ndarray:
        """Channel conductance at Vds = 0 (S) at gate vg and channel potential u (V)."""
        return _tensor2(self.c_g, self.tg_f, 3, self.tu_g, 3, vg, u)

    def M(self, vg: np.ndarray, vm: np.ndarray, w: np.ndarray) -> np.ndarray:
        """The even correction M (dimensionless) at gate vg, mean vm (V) and w = Vds**2 (V^2)."""
        lam = blend(self.g(vg, vm) / self.g_on)
        lin = np.sum(_tensor2(self.c_lin, self.tg_m, 3, self.tm_m, 3, vg, vm) * window_basis(w), axis=1)
        log = np.sum(_tensor2(self.c_log, self.tg_m, 3, self.tm_m, 3, vg, vm) * s_basis(w), axis=1)
        return lam * lin + (1.0 - lam) * np.exp(log)

    def channel(self, vg, vs, vd) -> np.ndarray:
        """Channel current (A) from drain to source, n-type coordinates (V)."""
        vg, vs, vd = np.broadcast_arrays(*(np.asarray(x, float) for x in (vg, vs, vd)))
        vg, vs, vd = (np.ravel(x) for x in (vg, vs, vd))
        self.check_range(vg=vg, vs=vs, vd=vd)
        d = self.F(vg, vd) - self.F(vg, vs)
        return d * self.M(vg, (vs + vd) / 2, (vd - vs) ** 2)

    # -- storage --------------------------------------------------------------------------
    _ARRAYS = ("v", "tg_f", "tv_f", "c_f", "t_j", "c_j", "tg_m", "tm_m", "c_lin", "c_log", "tu_g", "c_g")

    def save(self, path: Path) -> Path:
        """Write the table to ``path`` (npz, through a temporary name)."""
        buf = io.BytesIO()
        np.savez_compressed(buf, device=self.spec.device, w=self.spec.w, l=self.spec.l,
                            g_on=self.g_on, i_on=self.i_on, strong=self.strong_nodes, weak=self.weak_nodes,
                            **{k: getattr(self, k) for k in self._ARRAYS})
        return write_atomic(path, buf.getvalue())

    @classmethod
    def load(cls, path: Path) -> "DeviceTable":
        """Read a table written by :meth:`save`; a damaged file is an error naming it."""
        try:
            with np.load(path) as z:
                spec = DeviceSpec(str(z["device"]), float(z["w"]), float(z["l"]))
                return cls(spec=spec, g_on=float(z["g_on"]), i_on=float(z["i_on"]),
                           strong_nodes=int(z["strong"]), weak_nodes=int(z["weak"]), source=str(path),
                           **{k: z[k] for k in cls._ARRAYS})
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile) as exc:
            raise BenchwireError(f"{path}: not a readable device table ({type(exc).__name__}: {exc})") from None


def build_F(v: np.ndarray, g: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """F as a tensor spline from the conductance grid ``g[i, j]`` (S) at vg = v[i], u = v[j].

    Returns (knots in vg, knots in v, coefficients of F, knots in u, coefficients of g):
    g cubic in both, F cubic in vg and quartic in v, F(vg, v[-1]) = 0.
    """
    su = make_interp_spline(v, g, k=3, axis=1)          # coefficients (nb_u, n_vg)
    sg = make_interp_spline(v, su.c.T, k=3, axis=0)      # coefficients (nb_g, nb_u)
    t, k = su.t, 3
    # Antiderivative of a B-spline: degree k+1, knots repeated once more at each end.
    dt = (t[k + 1:] - t[:-k - 1]) / (k + 1)
    c = np.concatenate([np.zeros((sg.c.shape[0], 1)), np.cumsum(sg.c * dt, axis=1)], axis=1)
    # Referred to the top of the box, F(vg, V_HI) = 0: below threshold (channel potential near
    # or above the gate) F is then a small tail, not a small difference of two large
    # integrals over the inverted part, whose interpolation error in vg would swamp it.
    c = c - c[:, -1:]
    return sg.t, np.r_[t[0], t, t[-1]], c, t, sg.c


def _solve(x: np.ndarray, y: np.ndarray, wt: np.ndarray, prior: np.ndarray, ridge: float) -> np.ndarray:
    """Weighted least squares of ``x @ c ~ y`` with a ridge towards ``prior`` on unit-scaled columns.

    Columns with no weight in the data (a knot beyond the node's reach) keep their prior.
    """
    xw = x * wt[:, None]
    scale = np.sqrt(np.sum(xw * xw, axis=0))
    use = scale > 1e-6 * scale.max()
    xs = xw[:, use] / scale[use]
    rhs = xs.T @ ((y - x @ prior) * wt)
    out = prior.copy()
    out[use] += np.linalg.solve(xs.T @ xs + ridge * np.eye(int(use.sum())), rhs) / scale[use]
    return out


def fit_window(w: np.ndarray, y: np.ndarray, weight: np.ndarray) -> np.ndarray | None:
    """Window-form coefficients at one (vg, vm) node, or None without enough window points.

    Parameters
    ----------
    w : ndarray
        Vds**2 of the node's points (V^2), all > 0.
    y : ndarray
        The kit's channel current over D at those points (dimensionless).
    weight : ndarray
        Relative weights (1 above, WEAK_WEIGHT below 1 % of the on-current).

    Inside the window M is ``m0 + m1 w``, fitted to the window's points alone (relative
    error) and held to pass through the point at the window's end, so that the terms beyond
    it start from the data, not from the line's residual; those terms are then fitted to the
    remaining points. A node without a point at the window's end takes the plain fit.
    """
    x = window_basis(w)
    wt = weight / y                      # relative error of the current
    inw = w <= W1 + 1e-12
    if inw.sum() < MIN_WINDOW:
        return None
    c = np.zeros(N_LIN)
    end = int(np.argmin(np.abs(w - W1)))
    if abs(w[end] - W1) < 1e-9:
        a, b = (w[inw] - W1) * wt[inw], (y[inw] - y[end]) * wt[inw]
        c[1] = float(a @ b / (a @ a))
        c[0] = y[end] - c[1] * W1
    else:
        c[:2] = np.linalg.lstsq(x[inw][:, :2] * wt[inw, None], y[inw] * wt[inw], rcond=None)[0]
    out = ~inw
    if out.any():
        c[2:] = _solve(x[out][:, 2:], y[out] - x[out][:, :2] @ c[:2], wt[out], np.zeros(N_LIN - 2), RIDGE_OUTER)
    return c


def fit_log(w: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Log-form coefficients at one node: log M as cubic B-splines in s, log M(0) = 0 held.

    The fit is in log M (relative error, all points alike), with a second-difference
    penalty that continues the coefficients smoothly where the node has no points.
    """
    xs = s_basis(w)
    a = xs[:, 1:]
    d2 = np.diff(np.eye(N_S), 2, axis=0)[:, 1:]
    lhs = a.T @ a + SMOOTH_LOG * d2.T @ d2 + 1e-12 * np.eye(N_S - 1)
    c = np.zeros(N_S)
    c[1:] = np.linalg.solve(lhs, a.T @ np.log(y))
    return c


def build_table(data: SweepData) -> DeviceTable:
    """Fit the symmetric table of one device to its sweep data (pure: arrays in, table out)."""
    v = data.v
    n = len(v)
    tg_f, tv_f, c_f, tu_g, c_g = build_F(v, data.g)
    sj = make_interp_spline(v, data.junction, k=3)
    tab = DeviceTable(spec=data.spec, v=v, tg_f=tg_f, tv_f=tv_f, c_f=c_f, t_j=sj.t, c_j=sj.c,
                      tg_m=np.empty(0), tm_m=np.empty(0), c_lin=np.empty(0), c_log=np.empty(0),
                      tu_g=tu_g, c_g=c_g, g_on=0.0, i_on=0.0)
    on = int(np.argmin(np.abs(v - VDD))), int(np.argmin(np.abs(v - 0.0)))
    tab.g_on = float(data.g[on])
    vs = data.vm - data.vds / 2
    vd = data.vm + data.vds / 2
    ich = data.idrain - tab.junction(vd)
    at_on = (np.abs(data.vg - VDD) < 1e-9) & (np.abs(vs) < 1e-9) & (np.abs(vd - VDD) < 1e-9)
    if not at_on.any():
        raise BenchwireError(f"sweep {data.spec.name}: no point at the on-state bias")
    tab.i_on = float(ich[at_on][0])
    if not (tab.g_on > 0 and tab.i_on > 0):
        raise BenchwireError(f"sweep {data.spec.name}: on-state conductance {tab.g_on:.3g} S, "
                             f"current {tab.i_on:.3g} A: not a conducting FET")
    d = tab.F(data.vg, vd) - tab.F(data.vg, vs)
    ig = np.rint((data.vg - v[0]) / (v[1] - v[0])).astype(int)
    im = np.rint((data.vm - v[0]) / (v[1] - v[0])).astype(int)
    usable = (data.vds > 0) & (ich > FLOOR * tab.i_on) & (d > 0)
    key = ig * n + im
    order = np.lexsort((data.vds, key))
    order = order[usable[order]]
    bounds = np.searchsorted(key[order], np.arange(n * n + 1))
    c_lin = np.zeros((n, n, N_LIN))
    c_lin[:, :, 0] = 1.0                 # nodes without window points: M = 1
    c_log = np.zeros((n, n, N_S))        # nodes without points: M = 1
    for node in range(n * n):
        sel = order[bounds[node]:bounds[node + 1]]
        if len(sel) < 4:
            continue
        i, j = divmod(node, n)
        y = ich[sel] / d[sel]
        w = data.vds[sel] ** 2
        weight = np.where(ich[sel] >= 0.01 * tab.i_on, 1.0, WEAK_WEIGHT)
        lin = fit_window(w, y, weight)
        if lin is not None:
            c_lin[i, j] = lin
            tab.strong_nodes += 1
        c_log[i, j] = fit_log(w, y)
        tab.weak_nodes += 1
    tab.tg_m, tab.tm_m, tab.c_lin = interp2(v, c_lin)
    tab.c_log = interp2(v, c_log)[2]
    return tab


@dataclass
class MirroredTable(_Terminals):
    """The planted fault: the forward (Vds >= 0) sweep interpolated and mirrored without symmetry.

    ``Id = sign(Vds) * T(vg, vm, |Vds|) + J(vd)``, T a tricubic interpolating spline of the
    kit's forward channel current. Because T follows the forward data from Vds = 0 up, it
    keeps the kit's one-sided curvature at Vds = 0 and the mirror makes it a kink.
    """

    spec: DeviceSpec
    tg: np.ndarray
    tm: np.ndarray
    tx: np.ndarray
    c: np.ndarray
    t_j: np.ndarray
    c_j: np.ndarray

    label = "mirrored table"

    def channel(self, vg, vs, vd) -> np.ndarray:
        """Channel current (A), n-type coordinates (V)."""
        vg, vs, vd = (np.ravel(x) for x in np.broadcast_arrays(*(np.asarray(x, float) for x in (vg, vs, vd))))
        self.check_range(vg=vg, vs=vs, vd=vd)
        vds = vd - vs
        ix, vx = _rows(np.abs(vds), self.tx, 3)
        coef = _tensor2(self.c, self.tg, 3, self.tm, 3, vg, (vs + vd) / 2)   # (n, nb_x)
        t = np.sum(vx * np.take_along_axis(coef, ix[:, None] + np.arange(4), axis=1), axis=1)
        return np.sign(vds) * t


def build_mirrored(data: SweepData) -> MirroredTable:
    """The mirrored fault table of ``data`` (forward sweep only; out-of-box Vds held at the last value)."""
    v = data.v
    n = len(v)
    step = 2 * H_STEP
    nx = int(round((V_HI - V_LO) / step)) + 1
    x = np.round(step * np.arange(nx), 10)
    sj = make_interp_spline(v, data.junction, k=3)
    vd = data.vm + data.vds / 2
    ich = data.idrain - BSpline(sj.t, sj.c, 3)(vd)
    grid = np.full((nx, n, n), np.nan)
    ig = np.rint((data.vg - v[0]) / (v[1] - v[0])).astype(int)
    im = np.rint((data.vm - v[0]) / (v[1] - v[0])).astype(int)
    ix = np.rint(data.vds / step).astype(int)
    ok = np.isclose(ix * step, data.vds, atol=1e-9)
    grid[ix[ok], ig[ok], im[ok]] = ich[ok]
    for i in range(n):
        for j in range(n):
            col = grid[:, i, j]
            known = np.flatnonzero(~np.isnan(col))
            if len(known) == 0:
                col[:] = 0.0
                continue
            col[known[-1] + 1:] = col[known[-1]]
    sx = make_interp_spline(x, grid, k=3, axis=0)              # (nb_x, n, n)
    tg, tm, c = interp2(v, np.moveaxis(sx.c, 0, -1))           # (nb_g, nb_m, nb_x)
    return MirroredTable(spec=data.spec, tg=tg, tm=tm, tx=sx.t, c=c, t_j=sj.t, c_j=sj.c)


def code_digest() -> str:
    """Digest of this module's source: a table cached under another digest is rebuilt."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]
