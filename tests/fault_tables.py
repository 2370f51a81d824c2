"""Planted faults of the device tables, built by the tests from patched copies of the fitting code.

Test code (``import fault_tables``), never part of benchwire: the product builds no fault.

* The mirrored table: the forward (Vds >= 0) sweep interpolated and mirrored without symmetry,
  ``Id = sign(Vds) * T(vg, vm, |Vds|) + J(vd)``. T follows the forward data from Vds = 0 up, so
  it keeps the kit's one-sided curvature at Vds = 0 and the mirror makes it a kink: both
  symmetry benches must catch it (H3 slope and Gummel ratio off their bars).
* The extrapolated correction: :func:`benchwire.devices.table.build_table` run with its log-form
  fit and node fill patched (:func:`build_extrapolated`) so that the correction is continued
  linearly in log M past a node's last resolved Vds and linearly in vg into nodes the sweep
  does not resolve, instead of held: the whole-box check must catch it on the off points.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline

from benchwire.devices import table
from benchwire.devices.sweep import H_STEP, V_HI, V_LO, DeviceSpec, SweepData
from benchwire.symmetry import measure


# -- the mirrored table ---------------------------------------------------------------------------
@dataclass
class MirroredTable(table._Terminals):
    """The forward sweep interpolated and mirrored without symmetry (a tricubic spline T of the
    kit's forward channel current; the terminals' leakage as the symmetric table has it)."""

    spec: DeviceSpec
    tg: np.ndarray
    tm: np.ndarray
    tx: np.ndarray
    c: np.ndarray
    tj_g: np.ndarray
    tj_v: np.ndarray
    c_j: np.ndarray
    j0: float

    label = "mirrored table"

    def channel(self, vg, vs, vd) -> np.ndarray:
        """Channel current (A), n-type coordinates (V)."""
        vg, vs, vd = (np.ravel(x) for x in np.broadcast_arrays(*(np.asarray(x, float) for x in (vg, vs, vd))))
        self.check_range(vg=vg, vs=vs, vd=vd)
        vds = vd - vs
        ix, vx = table._rows(np.abs(vds), self.tx, 3)
        coef = table._tensor2(self.c, self.tg, 3, self.tm, 3, vg, (vs + vd) / 2)   # (n, nb_x)
        t = np.sum(vx * np.take_along_axis(coef, ix[:, None] + np.arange(4), axis=1), axis=1)
        return np.sign(vds) * t


def build_mirrored(data: SweepData) -> MirroredTable:
    """The mirrored table of ``data`` (forward sweep only; out-of-box Vds held at the last value)."""
    v = data.v
    n = len(v)
    step = 2 * H_STEP
    nx = int(round((V_HI - V_LO) / step)) + 1
    x = np.round(step * np.arange(nx), 10)
    j0 = table.junction_scale(data.junction, data.floor)
    tj_g, tj_v, c_j = table.junction_spline(v, data.vj, data.junction, j0)
    vd = data.vm + data.vds / 2
    ich = data.idrain - j0 * np.sinh(table._tensor2(c_j, tj_g, 3, tj_v, 3, data.vg, vd))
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
    tg, tm, c = table.interp2(v, np.moveaxis(sx.c, 0, -1))     # (nb_g, nb_m, nb_x)
    return MirroredTable(spec=data.spec, tg=tg, tm=tm, tx=sx.t, c=c, tj_g=tj_g, tj_v=tj_v, c_j=c_j, j0=j0)


def uncaught(name: str, result) -> list[str]:
    """What of a fault's bench figures (a ``symmetry.bench.Result`` at the stated bias) stays inside
    its bar: empty when both benches catch it, the H3 slope off 3 by more than the tolerance and
    the converged Gummel ratio over its bar (a kink reads the same at both steps; a reading out at
    h/2 alone does not count)."""
    out = []
    if abs(result.slopes[2] - measure.EXPECTED_SLOPES[2]) <= measure.SLOPE_TOLERANCE:
        out.append(f"{name} fault: H3 slope {result.slopes[2]:.3f} passes")
    if not measure.gummel_failures(result.gummel.ratio):
        g = result.gummel
        out.append(f"{name} fault: Gummel ratio converges to {100 * g.ratio:.2f} % (readings "
                   f"{100 * g.coarse.ratio:.2f} %, {100 * g.fine.ratio:.2f} %), inside the bar")
    return out


# -- the extrapolated correction --------------------------------------------------------------------
def fit_log_extrapolated(w: np.ndarray, y: np.ndarray) -> np.ndarray:
    """:func:`benchwire.devices.table.fit_log` with every coefficient free: past the node's last
    point the smoothing penalty continues log M linearly instead of holding it."""
    w, y = np.asarray(w, float), np.asarray(y, float)
    free = table.N_S
    a = table.s_basis(w)[:, 1:free]
    d2 = np.diff(np.eye(free), 2, axis=0)[:, 1:]
    lhs = a.T @ a + table.SMOOTH_LOG * d2.T @ d2 + 1e-12 * np.eye(free - 1)
    c = np.zeros(table.N_S)
    c[1:free] = np.linalg.solve(lhs, a.T @ np.log(y))
    return c


def extrapolate_nodes(coef: np.ndarray, has: np.ndarray) -> tuple[np.ndarray, int]:
    """:func:`benchwire.devices.table.hold_nodes` as it was before the correction was held: a node
    below a column's fits is extrapolated linearly in vg from the column's two lowest fits; any
    other empty node takes the nearest fit above (else below), an empty column the nearest column."""
    out = coef.copy()
    n_vg, n_vm = has.shape
    filled = 0
    for j in range(n_vm):
        rows = np.flatnonzero(has[:, j])
        if rows.size == 0:
            continue
        for i in np.flatnonzero(~has[:, j]):
            above = rows[rows > i]
            if i < rows[0] and rows.size >= 2:
                k0, k1 = rows[0], rows[1]
                out[i, j] = out[k0, j] + (out[k0, j] - out[k1, j]) * (k0 - i) / (k1 - k0)
            else:
                out[i, j] = out[above[0], j] if above.size else out[rows[-1], j]
            filled += 1
    cols = np.flatnonzero(has.any(axis=0))
    if cols.size == 0:
        return out, filled
    for j in np.flatnonzero(~has.any(axis=0)):
        out[:, j] = out[:, cols[np.argmin(np.abs(cols - j))]]
        filled += n_vg
    return out, filled


_HELD = table.hold_nodes


def _fill(coef: np.ndarray, has: np.ndarray) -> tuple[np.ndarray, int]:
    """The patched node fill: the log form's coefficients (N_S of them) extrapolated, the window
    form's held as the product holds them."""
    if table.N_S == table.N_LIN:
        raise AssertionError("the two forms have as many coefficients: the patch cannot tell them apart")
    return extrapolate_nodes(coef, has) if coef.shape[-1] == table.N_S else _HELD(coef, has)


def build_extrapolated(data: SweepData) -> table.DeviceTable:
    """``data``'s table built by the product's build_table with its log-form fit and node fill
    patched to extrapolate (the module's own functions restored on return)."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(table, "fit_log", fit_log_extrapolated)
        mp.setattr(table, "hold_nodes", _fill)
        return table.build_table(data)
