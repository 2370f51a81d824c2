"""Device current tables on a synthetic FET: sweep parsing, the symmetric table, the planted faults
(patched copies built by tests/fault_tables.py), accuracy gates.

No ngspice and no kit: the "device" is analytic, in n-type coordinates relative to the bulk.

* Channel (body-referenced charge sheet): conductance at Vds = 0
  ``g(vg, u) = BETA * PHI * softplus((vg - VT0 - NBODY * u) / PHI)`` (S), smooth and positive;
  the long-channel current ``D = integral of g du from vs to vd``, exact through the dilogarithm.
* A BSIM-like kink: ``Id = D / (1 + |Vds| / VC)``, so d2Id/dVds2 jumps at Vds = 0 as the
  kit's BSIM4 current does (a term in |Vds| * Vds).
* Terminal leakage: a junction ``IS * (1 - exp(-v / VTH))`` into the terminal (forward below the
  bulk, exponent clipped) plus a gate-induced term ``GL * exp((v - vg - GE) / GS)``.
* The simulator's floor: the swept g is the device's where it exceeds 1000 times the conductance
  resolution, and elsewhere seeded noise of that resolution plus a negative band just below
  threshold (the kit's own reading at Vds -> 0 turns negative there, see reports/devices.md).

The sweep data are filled the way ``parse_sweep`` fills them (the deck's row order, see
``_current_rows``), and the table is built once per module (about 2 s).
"""
from __future__ import annotations

import dataclasses
import re

import numpy as np
import pytest
from scipy.special import spence

from benchwire.devices import accuracy
from benchwire.devices import table as tablemod
from benchwire.devices.accuracy import (BARS, BOX, KIND, N_SMALL, N_UNIFORM, REGIONS, SCOPES, SETS, SMALL_VDS,
                                        Points, RegionStats, box_points, compare, held_out_points, region_masks,
                                        scope_stats, state_points)
from benchwire.devices.sweep import (COLUMNS, FLOOR_VM, H_FINE, H_SMALL, H_STEP, J_STEP, OFF_MARGIN, V_HI, V_LO,
                                     V_STEP, DeviceSpec, SweepData, current_floor, grid, h_max, parse_sweep)
from benchwire.devices.table import (BLEND, MIN_WINDOW, N_LIN, RAISED, RESOLVE, SLOPE_G, VDD, W1, WINDOW,
                                     DeviceTable, blend, build_table, conductance_resolution, fit_log,
                                     fit_window, forward_current, hold_nodes, positive_part, raised_shape,
                                     raised_weight, resolved_log_g, s_basis, window_basis)
from benchwire.errors import BenchwireError, SpiceError
from benchwire.symmetry.bench import AMPLITUDES
from benchwire.symmetry.measure import GUMMEL_LIMIT, gummel_ratio, one_sided_second_derivatives
from fault_tables import build_extrapolated, build_mirrored, extrapolate_nodes, fit_log_extrapolated

NFET = DeviceSpec("sky130_fd_pr__nfet_01v8", 1e-6, 0.15e-6)
PFET = DeviceSpec("sky130_fd_pr__pfet_01v8", 1e-6, 0.15e-6)
DECK = "runs/nokit/sweep_nfet.sp"

# -- the synthetic device (n-type coordinates, V, A, S) ---------------------------------------
BETA = 4e-4      # A/V^2: g = BETA * (vg - VT0 - NBODY u) in strong inversion
VT0 = 0.45       # V
NBODY = 1.25     # body factor: the threshold rises by NBODY per volt of channel potential
PHI = 0.04       # V, smoothing of the threshold (subthreshold slope PHI / NBODY per e-fold in u)
VC = 4.0         # V, the |Vds| kink: Id = D / (1 + |Vds| / VC)
IS, VTH, JCLIP = 1e-15, 0.026, 8.0   # junction: A, V, largest exponent
GL, GE, GS = 1e-13, 1.6, 0.15        # gate-induced leakage: A, V, V
QUANTUM = 1e-18  # A: the simulator's current resolution in the synthetic deck waves
FLOOR = 1e-18    # A: the synthetic sweep's floor

#: Strong-inversion (vg, channel potential) pairs where the blend gives the window form weight 1.
STRONG = [(1.8, 0.0), (1.8, 0.3), (2.0, 0.5), (1.5, 0.1)]


def softplus_integral(z):
    """S(z) = integral of ln(1 + e^t) dt from -inf to z = -Li2(-e^z) (dimensionless)."""
    z = np.asarray(z, float)
    x = np.exp(np.minimum(z, -5.0))
    k = np.arange(1, 30)
    series = np.sum((-1.0) ** (k + 1) / k ** 2 * x[..., None] ** k, axis=-1)   # exact below z = -5
    closed = -spence(1.0 + np.exp(np.maximum(z, -5.0)))
    return np.where(z < -5.0, series, closed)


def z_of(vg, u):
    return (np.asarray(vg, float) - VT0 - NBODY * np.asarray(u, float)) / PHI


def g_true(vg, u):
    """Channel conductance at Vds = 0 (S) at gate vg and channel potential u (V)."""
    return BETA * PHI * np.logaddexp(0.0, z_of(vg, u))


def d_true(vg, vs, vd):
    """Long-channel current (A): the integral of g_true from vs to vd."""
    return BETA * PHI ** 2 / NBODY * (softplus_integral(z_of(vg, vs)) - softplus_integral(z_of(vg, vd)))


def channel_true(vg, vs, vd):
    """Channel current (A) drain to source, with the |Vds| kink."""
    vds = np.asarray(vd, float) - np.asarray(vs, float)
    return d_true(vg, vs, vd) / (1.0 + np.abs(vds) / VC)


def junction_true(vg, v):
    """Leakage (A) into a terminal at v (V) to the bulk, the gate at vg (V): junction and gate-induced."""
    vg, v = np.asarray(vg, float), np.asarray(v, float)
    return IS * (1.0 - np.exp(np.minimum(-v / VTH, JCLIP))) + GL * np.exp(np.minimum((v - vg - GE) / GS, 30.0))


# -- the deck's row order ------------------------------------------------------------------------
def _current_rows() -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(vg, vm, vh) of the current sweep in the deck's order.

    Per vm: ``dc vh 0 top H_STEP vgn ...`` then ``dc vh H_FINE... vgn ...``; in ngspice's nested
    ``dc A ... B ...`` the first source A is the inner loop, so vgn is outer and vh inner.
    """
    v = grid()
    vg, vm, vh = [], [], []
    for m in v:
        top = h_max(float(m))
        if top < H_STEP:
            continue
        for hs in (H_STEP * np.arange(int(round(top / H_STEP)) + 1), np.asarray(H_FINE)):
            gg, hh = np.meshgrid(v, hs, indexing="ij")        # vgn outer, vh inner
            vg.append(gg.ravel())
            vh.append(hh.ravel())
            vm.append(np.full(gg.size, m))
    return np.concatenate(vg), np.concatenate(vm), np.concatenate(vh)


def deck_waves(spec: DeviceSpec, channel, junction, quantum: float = 0.0) -> dict[str, np.ndarray]:
    """The ``waves`` a sweep deck of ``spec`` would write for an n-type device ``channel(vg, vs, vd)``.

    Conductance blocks: ``dc vm ... vgn ...`` at each H_SMALL (vgn outer, vm inner); the leakage
    block at vh = 0 with vm every J_STEP; then the current blocks of :func:`_current_rows`.
    ``i(ed)``/``i(es)`` flow out of the device terminal, in kit polarity, rounded to ``quantum`` (A).
    """
    v, vj = grid(), grid(J_STEP)
    gg, mm = np.meshgrid(v, v, indexing="ij")
    blocks = [(gg.ravel(), mm.ravel(), np.full(gg.size, h)) for h in H_SMALL]
    gj, mj = np.meshgrid(v, vj, indexing="ij")
    blocks.append((gj.ravel(), mj.ravel(), np.zeros(gj.size)))
    blocks.append(_current_rows())
    gn, m, h = (np.concatenate(c) for c in zip(*blocks))
    vd, vs = m + h, m - h
    ich = channel(gn, vs, vd)
    into_d, into_s = ich + junction(gn, vd), -ich + junction(gn, vs)
    if quantum:
        into_d, into_s = (np.round(x / quantum) * quantum for x in (into_d, into_s))
    p = spec.polarity
    return {"v(gn)": gn, "v(m)": m, "v(h)": h, "i(ed)": -p * into_d, "i(es)": -p * into_s}


def measured_g(vg, u, seed=11):
    """The swept conductance (S): the device's where it is resolved, else the floor's noise and,
    just below threshold, a negative band (as the kit reads at Vds -> 0)."""
    g = g_true(vg, u)
    g0 = conductance_resolution(FLOOR)
    noise = np.random.default_rng(seed).uniform(-g0, g0, g.shape)
    band = -0.5 * g_true(vg + 0.1, u)                       # turns the reading negative just below
    low = g < 1000 * g0
    return np.where(low, np.where(g_true(vg + 0.1, u) < 1000 * g0, band, 0.0) + noise, g)


def synthetic_sweep(spec: DeviceSpec, floor: float = FLOOR, with_floor: bool = True) -> SweepData:
    """SweepData of the synthetic device, filled as parse_sweep fills it (the leakage exact)."""
    v, vj = grid(), grid(J_STEP)
    vg, vm, vh = _current_rows()
    vds = np.round(2 * vh, 10)
    vd, vs = vm + vds / 2, vm - vds / 2
    gg, uu = np.meshgrid(v, v, indexing="ij")
    gj, vjj = np.meshgrid(v, vj, indexing="ij")
    g = measured_g(gg, uu) if with_floor else g_true(gg, uu)
    return SweepData(spec=spec, v=v, g=g, vj=vj, junction=junction_true(gj, vjj), vg=np.round(vg, 10),
                     vm=np.round(vm, 10), vds=vds, idrain=channel_true(vg, vs, vd) + junction_true(vg, vd),
                     key="synthetic", floor=floor)


def full(x, n):
    return np.full(n, float(x))


@pytest.fixture(scope="module")
def data() -> SweepData:
    return synthetic_sweep(NFET)


@pytest.fixture(scope="module")
def table(data) -> DeviceTable:
    return build_table(data)


@pytest.fixture(scope="module")
def extrapolated(data) -> DeviceTable:
    return build_extrapolated(data)


@pytest.fixture(scope="module")
def mirrored(data):
    return build_mirrored(data)


def _box_points(n=500, seed=3, lo=V_LO, hi=V_HI):
    return np.random.default_rng(seed).uniform(lo, hi, size=(3, n))


# -- the synthetic device itself --------------------------------------------------------------
def test_synthetic_device_is_consistent_and_conducts(table):
    """dD/dvd = g (the closed form is right), D is odd, and the table's on-state values are the device's."""
    rng = np.random.default_rng(1)
    vg, vs, vd = rng.uniform(V_LO, V_HI, size=(3, 200))
    h = 1e-5
    dd = (d_true(vg, vs, vd + h) - d_true(vg, vs, vd - h)) / (2 * h)
    np.testing.assert_allclose(dd, g_true(vg, vd), rtol=1e-6, atol=1e-9 * g_true(VDD, 0.0))
    np.testing.assert_allclose(d_true(vg, vs, vd), -d_true(vg, vd, vs), rtol=1e-12, atol=0)
    assert table.g_on == pytest.approx(float(g_true(VDD, 0.0)), rel=1e-12)
    assert table.i_on == pytest.approx(float(channel_true(VDD, 0.0, VDD)), rel=1e-9)
    assert table.i_on > 1e-4 and table.strong_nodes > 0 and table.weak_nodes >= table.strong_nodes


def test_build_table_needs_a_conducting_on_state_and_a_floor(data):
    """No point at (vg, vs, vd) = (VDD, 0, VDD), a non-positive on-current or floor: an error naming the sweep."""
    on = (data.vg == VDD) & (data.vm == VDD / 2) & (data.vds == VDD)
    assert on.sum() == 1
    keep = ~on
    cut = dataclasses.replace(data, **{k: getattr(data, k)[keep] for k in ("vg", "vm", "vds", "idrain")})
    with pytest.raises(BenchwireError, match=re.escape(f"sweep {NFET.name}: no point at the on-state bias")):
        build_table(cut)
    with pytest.raises(BenchwireError, match=re.escape(f"sweep {NFET.name}: on-state conductance")):
        build_table(dataclasses.replace(data, idrain=-data.idrain))
    for bad in (0.0, -1e-18, float("nan")):
        with pytest.raises(BenchwireError, match=re.escape(f"sweep {NFET.name}: current floor")):
            build_table(dataclasses.replace(data, floor=bad))


# -- 1. the conductance below the floor, and f -------------------------------------------------
def test_positive_part():
    g0 = 1e-14
    g = np.array([-1e-10, -g0, 0.0, g0, 1e-10])
    p = positive_part(g, g0)
    assert np.all(p > 0)
    assert p[2] == pytest.approx(g0, rel=1e-12) and p[-1] == pytest.approx(1e-10, rel=1e-7)
    assert p[0] == pytest.approx(g0 ** 2 / 1e-10, rel=1e-6)


def test_conductance_resolution_is_the_richardson_noise():
    """Noise q on each antisymmetric current gives at most q (2/(2 h2) + 1/(2 h1)) / 1 in g."""
    h1, h2 = H_SMALL
    assert conductance_resolution(1.0) == pytest.approx((2 / (2 * h2) + 1 / (2 * h1)) / (h1 / h2 - 1), rel=1e-12)


def test_resolved_log_g_continues_below_the_resolved_readings(data, table):
    """Resolved readings are kept; below them (noise, the negative band) log g is a straight line in vg
    with the subthreshold slope, which for the synthetic device is its own: within 2 % of g_true
    down to 1e-30 S. A column off everywhere continues in u."""
    v = data.v
    g0 = conductance_resolution(FLOOR)
    lg, filled = resolved_log_g(v, data.g, g0)
    gg, uu = np.meshgrid(v, v, indexing="ij")
    truth = g_true(gg, uu)
    ok = data.g >= RESOLVE * g0
    # columns whose resolved top holds at least three nodes keep their readings; the rest (the
    # channel near the top of the box) are continued in u whole
    top = np.array([v.size - (np.flatnonzero(~ok[:, j])[-1] + 1 if (~ok[:, j]).any() else 0) for j in range(v.size)])
    keep = ok & (top >= 3)[None, :]
    assert keep.sum() > 1000 and (top < 3).sum() >= 1
    np.testing.assert_array_equal(lg[keep], np.log(data.g[keep]))
    assert filled == int((~ok).sum()) and filled > 500
    assert (data.g < 0).sum() > 50                          # the band and the noise are there
    deep = truth > 1e-30
    assert np.max(np.abs(lg[deep] - np.log(truth[deep]))) < 0.02
    assert np.all(np.isfinite(lg))
    # decreasing towards the gate turning off, in every column
    assert np.all(np.diff(lg, axis=0) > 0)


def test_resolved_log_g_clips_the_slope_and_needs_resolved_columns():
    v = grid()
    gg, uu = np.meshgrid(v, v, indexing="ij")
    steep = np.exp(np.clip(200.0 * (gg - 1.0), -200, 0)) * 1e-3       # 200 /V: clipped to SLOPE_G[1]
    lg, _ = resolved_log_g(v, steep, 1e-15)
    below = np.diff(lg[:10, 20])
    np.testing.assert_allclose(below, SLOPE_G[1] * V_STEP, rtol=1e-9)
    with pytest.raises(BenchwireError, match="resolves only"):
        resolved_log_g(v, np.full(gg.shape, 1e-16), 1e-15)


def test_forward_current_is_the_integral_of_the_log_g_spline():
    """f at the nodes against a dense trapezoid of the same row spline; f(V_HI) = g(V_HI) * TAIL."""
    from scipy.interpolate import make_interp_spline
    from benchwire.devices.table import TAIL
    v = grid()
    gg, uu = np.meshgrid(v, v, indexing="ij")
    lg = np.log(g_true(gg, uu) + 1e-30)
    f = forward_current(v, lg)
    i = int(np.argmin(np.abs(v - 1.2)))
    spl = make_interp_spline(v, lg[i], k=3)
    u = np.linspace(v[20], V_HI, 200001)
    ref = np.trapezoid(np.exp(spl(u)), u) + np.exp(lg[i, -1]) * TAIL
    assert f[i, 20] == pytest.approx(ref, rel=1e-7)
    np.testing.assert_allclose(f[:, -1], np.exp(lg[:, -1]) * TAIL, rtol=1e-12)
    assert np.all(np.diff(f, axis=1) < 0) and np.all(f > 0)


def test_table_g_and_D_against_the_device(table):
    """g is positive everywhere and within 0.5 % of the device where resolved; D within 0.5 %
    wherever it exceeds 1e-8 I_on, and odd under swapping source and drain to the last bit."""
    vg, vs, vd = _box_points(20000, seed=5, lo=BOX[0], hi=BOX[1])
    g = table.g(vg, vs)
    assert np.all(g > 0)
    res = g_true(vg, vs) > 1e3 * table.g_floor
    np.testing.assert_allclose(g[res], g_true(vg[res], vs[res]), rtol=5e-3)
    d, dt = table.D(vg, vs, vd), d_true(vg, vs, vd)
    big = np.abs(dt) > 1e-8 * table.i_on
    assert big.sum() > 5000
    assert np.max(np.abs(d[big] / dt[big] - 1.0)) < 5e-3      # measured 3.4e-3, at the threshold's knee
    np.testing.assert_array_equal(table.D(vg, vd, vs), -d)
    assert np.max(np.abs(d - dt)) < 2e-3 * table.i_on


# -- 2. odd symmetry and kit coordinates ---------------------------------------------------------
def test_channel_is_odd_under_source_drain_swap(table, mirrored):
    """Swapping source and drain negates the channel current (the table: to the last bit)."""
    vg, vs, vd = _box_points()
    a, b = table.channel(vg, vs, vd), table.channel(vg, vd, vs)
    assert np.max(np.abs(a)) > 1e-5
    np.testing.assert_array_equal(a, -b)
    a, b = mirrored.channel(vg, vs, vd), mirrored.channel(vg, vd, vs)
    np.testing.assert_allclose(a, -b, rtol=1e-12, atol=0)


@pytest.mark.parametrize("which", ["table", "mirrored"])
def test_drain_current_maps_kit_coordinates(which, table, mirrored):
    """nfet: drain(vg-vb, vs-vb, vd-vb); pfet: -drain(-(vg-vb), -(vs-vb), -(vd-vb))."""
    tab = {"table": table, "mirrored": mirrored}[which]
    ptab = dataclasses.replace(tab, spec=PFET)
    rng = np.random.default_rng(4)
    vb = rng.uniform(-0.2, 0.2, 300)
    vg, vs, vd = rng.uniform(V_LO, V_HI, size=(3, 300)) + vb
    np.testing.assert_array_equal(tab.drain_current(vd, vg, vs, vb), tab.drain(vg - vb, vs - vb, vd - vb))
    vb = 1.8 + vb
    kg, ks, kd = vb - rng.uniform(V_LO, V_HI, size=(3, 300))      # pfet: kit voltages below its bulk
    want = -tab.drain(-(kg - vb), -(ks - vb), -(kd - vb))
    np.testing.assert_allclose(ptab.drain_current(kd, kg, ks, vb), want, rtol=1e-12, atol=0)
    on = ptab.drain_current(0.0, 0.0, 1.8, 1.8)
    assert on[0] < 0
    assert -on[0] == pytest.approx(float(tab.drain(np.array([VDD]), np.array([0.0]), np.array([VDD]))[0]),
                                   rel=1e-12)


def test_junction_is_the_terminal_leakage(table):
    """J(vg, v) follows the device's junction and gate-induced leakage (asinh-spline, 12.5 mV in v)."""
    vg, v = np.random.default_rng(8).uniform(BOX[0], BOX[1], size=(2, 2000))
    want = junction_true(vg, v)
    got = table.junction(vg, v)
    np.testing.assert_allclose(got, want, rtol=2e-3, atol=1e3 * FLOOR)
    assert np.max(np.abs(got - want)) < 1e-3 * np.max(np.abs(want))
    assert table.drain(1.0, 0.3, 0.9)[0] == pytest.approx(
        float(table.channel(1.0, 0.3, 0.9)[0] + table.junction(1.0, 0.9)[0]), rel=1e-15)


# -- 3. smoothness through Vds = 0 (Gummel) ------------------------------------------------------
X = 0.25e-3 * np.arange(-40, 41)   # V: Vd = V0 + x, Vs = V0 - x over +-10 mV


@pytest.mark.parametrize("vg, v0", STRONG)
def test_gummel_symmetric_table_smooth_mirrored_kinked(vg, v0, table, mirrored):
    """Symmetric table: one-sided d2Id/dVx2 at 0 below 1 % of the window's maximum. The mirrored
    table of the same kinked data: far above (the planted fault is caught)."""
    assert blend(table.g(full(vg, 1), full(v0, 1)) / table.g_on)[0] == 1.0    # strong inversion
    ratios = []
    for tab in (table, mirrored):
        i = tab.channel(full(vg, X.size), v0 - X, v0 + X)
        gm = gummel_ratio(X, i)
        assert (gm.d2_plus, gm.d2_minus) == one_sided_second_derivatives(X, i)
        assert gm.d2_max > 0
        ratios.append(gm.ratio)
    assert ratios[0] < GUMMEL_LIMIT
    assert ratios[1] > 0.1
    assert gummel_ratio(X, channel_true(vg, v0 - X, v0 + X)).ratio > 0.1


# -- 4. accuracy and the window form ---------------------------------------------------------------
def _window_floor() -> float:
    """Largest relative error at 0.1 V <= |Vds| <= WINDOW of the best form m0 + m1 Vds^2 for the
    synthetic correction 1 / (1 + |Vds| / VC), fitted (relative error) at the sweep's window points.
    No table of the window form can do better on this device."""
    vds = np.r_[2 * np.asarray(H_FINE), 2 * H_STEP * np.arange(1, int(round(WINDOW / (2 * H_STEP))) + 1)]
    y = 1.0 / (1.0 + vds / VC)
    x = np.stack([np.ones_like(vds), vds ** 2], axis=1)
    c = np.linalg.lstsq(x / y[:, None], np.ones_like(y), rcond=None)[0]
    f = np.linspace(0.1, WINDOW, 601)
    return float(np.max(np.abs((c[0] + c[1] * f ** 2) * (1.0 + f / VC) - 1.0)))


def test_accuracy_strong_inversion_off_grid(table):
    """|Vds| >= 0.1 V with the window form at full weight: the error is the form's own (the kink it
    cannot follow) plus the interpolation of M's coefficients and of log f between nodes.
    Bound: the form's floor + 1 %, rms within the project's 2 % bar."""
    rng = np.random.default_rng(5)
    vg, vs, vd = rng.uniform(BOX[0], BOX[1], size=(3, 20000))
    strong = blend(table.g(vg, (vs + vd) / 2) / table.g_on) == 1.0
    sel = strong & (np.abs(vd - vs) >= 0.1)
    assert sel.sum() > 200
    rel = table.channel(vg[sel], vs[sel], vd[sel]) / channel_true(vg[sel], vs[sel], vd[sel]) - 1.0
    floor = _window_floor()
    assert 0.01 < floor < 0.04
    assert np.max(np.abs(rel)) <= floor + 0.01
    assert np.sqrt(np.mean(rel ** 2)) <= 0.02


def test_accuracy_below_threshold(table):
    """Weak inversion (1e-8 to 1e-2 I_on, below threshold): the log form follows the kink to within
    a few per cent; off (below 1e-8 I_on): within 1e-10 I_on of the device."""
    vg, vs, vd = _box_points(40000, seed=9, lo=BOX[0], hi=BOX[1])
    t, k = table.channel(vg, vs, vd), channel_true(vg, vs, vd)
    mag = np.abs(k) / table.i_on
    below = table.g(vg, np.minimum(vs, vd)) < 0.01 * table.g_on
    weak = below & (mag >= 1e-8) & (mag < 1e-2)
    assert weak.sum() > 1000
    rel = np.abs(t[weak] / k[weak] - 1.0)
    assert np.sqrt(np.mean(rel ** 2)) < 0.02 and rel.max() < 0.10
    off = below & (mag < 1e-8)
    assert off.sum() > 5000
    assert np.max(np.abs(t[off] - k[off])) < 1e-10 * table.i_on


@pytest.mark.parametrize("vg, vm", STRONG + [(1.8, RAISED[0])])
def test_window_form_inside_the_window(vg, vm, table):
    """At blend weight 1, M(vg, vm, w) for w <= W1 is m0 + m1 w exactly where the harmonic bench
    reads it (vm up to RAISED[0]), a cubic in w that bends (the raised-channel term) above;
    it bends beyond the window everywhere."""
    assert blend(table.g(full(vg, 1), full(vm, 1)) / table.g_on)[0] == 1.0
    inside = np.linspace(0.0, W1, 41)
    m = table.M(full(vg, inside.size), full(vm, inside.size), inside)
    if vm <= RAISED[0]:
        assert np.max(np.abs(np.diff(m, 2))) <= 1e-12 * np.max(np.abs(m))
    else:
        assert np.max(np.abs(np.diff(m, 2))) > 1e-5 * np.max(np.abs(m))
        assert np.max(np.abs(np.diff(m, 4))) <= 1e-12 * np.max(np.abs(m))
    outside = np.linspace(W1, W1 + 0.5, 41)
    m = table.M(full(vg, outside.size), full(vm, outside.size), outside)
    assert np.max(np.abs(np.diff(m, 2))) > 1e-6 * np.max(np.abs(m))


@pytest.mark.parametrize("vg, vm", [(1.8, 0.35), (1.8, 0.45), (2.0, 0.5)])
def test_raised_channel_term_follows_the_kink_closer_than_the_line(vg, vm, table):
    """Where the raised-channel term has full weight, the table's worst relative error at
    0.1 V <= |Vds| <= WINDOW is under half the line's own floor on the kinked device (measured
    0.97 % against 2.49 %); where the bench reads M (vm = 0) it is the line's (below its floor
    + 1 %)."""
    floor = _window_floor()
    x = np.linspace(0.1, WINDOW, 121)
    for v, bound in ((vm, 0.5 * floor), (0.0, floor + 0.01)):
        rel = table.channel(full(vg, x.size), v - x / 2, v + x / 2) / channel_true(vg, v - x / 2, v + x / 2) - 1.0
        assert np.max(np.abs(rel)) <= bound
    rel0 = table.channel(full(vg, x.size), -x / 2, x / 2) / channel_true(vg, -x / 2, x / 2) - 1.0
    assert np.max(np.abs(rel0)) > 0.5 * floor        # the line alone cannot: the term is what helps


def test_raised_weight_and_shape():
    """The weight is a C2 step from 0 at RAISED[0] to 1 at RAISED[1]; the shape vanishes with its
    slope at the window's end and beyond, and is orthogonal to (w - W1) over Vds uniform in the window."""
    lo, hi = RAISED
    assert lo > max(AMPLITUDES) / 2                  # above the harmonic bench's largest |vm|
    assert raised_weight(np.array([-0.5, 0.0, lo, hi, hi + 0.1])).tolist() == [0.0, 0.0, 0.0, 1.0, 1.0]
    v = np.linspace(lo, hi, 301)
    assert np.all(np.diff(raised_weight(v)) > 0)
    eps = 1e-5                                       # C2: starts and ends as the cube of the distance
    assert raised_weight(np.array([lo + eps]))[0] < 1e-10 and 1 - raised_weight(np.array([hi - eps]))[0] < 1e-10
    assert raised_shape(np.array([W1, W1 + 0.1, 4.0])).tolist() == [0.0, 0.0, 0.0]
    h = 1e-6
    assert abs(raised_shape(np.array([W1 - h]))[0]) < 1e-9
    t = np.linspace(0.0, 1.0, 200001)
    w = W1 * t * t
    assert abs(np.trapezoid(raised_shape(w) * (w - W1), t)) < 1e-9
    assert abs(np.trapezoid(raised_shape(w) ** 2, t)) > 1e-3


def test_window_basis_and_fit_window():
    """Outer columns vanish (with their slope) up to W1; the raised column is zero at the bench's
    vm and beyond the window; a window needs MIN_WINDOW points; a linear M is recovered exactly,
    with no outer or raised terms; a line plus the raised shape is recovered closely."""
    w = np.linspace(0.0, 2.0, 401)
    b = window_basis(w)
    assert b.shape == (w.size, N_LIN)
    assert np.all(b[w <= W1, 2:-1] == 0) and np.all(b[w > W1, 2:4] > 0) and np.all(b[:, -1] == 0)
    raised = window_basis(w, RAISED[1])
    np.testing.assert_array_equal(raised[:, :-1], b[:, :-1])
    assert np.all(raised[w >= W1, -1] == 0) and np.any(raised[w < W1, -1] != 0)
    vds = np.r_[2 * np.asarray(H_FINE), 2 * H_STEP * np.arange(1, 80)]
    y = 0.97 - 0.3 * vds ** 2
    c = fit_window(vds ** 2, y, np.ones_like(y))
    np.testing.assert_allclose(c[:2], [0.97, -0.3], rtol=1e-10)
    assert np.max(np.abs(c[2:])) < 1e-8
    y2 = y + 0.02 * raised_shape(vds ** 2)
    c = fit_window(vds ** 2, y2, np.ones_like(y2))
    assert c[-1] == pytest.approx(0.02, rel=0.05)
    got = window_basis(vds ** 2, RAISED[1]) @ c
    assert np.max(np.abs(got / y2 - 1.0)) < 1e-3
    few = vds[:MIN_WINDOW]
    assert fit_window(few[:-1] ** 2, np.ones(MIN_WINDOW - 1), np.ones(MIN_WINDOW - 1)) is None
    assert fit_window(few ** 2, np.ones(MIN_WINDOW), np.ones(MIN_WINDOW)) is not None


def test_blend_is_a_c2_step_between_its_bounds():
    lo, hi = BLEND
    assert blend(np.array([lo - 0.1, lo, hi, hi + 0.1])).tolist() == [0.0, 0.0, 1.0, 1.0]
    r = np.linspace(lo, hi, 301)
    assert np.all(np.diff(blend(r)) > 0)
    eps = 1e-4
    assert blend(np.array([lo + eps]))[0] < 1e-9 and 1 - blend(np.array([hi - eps]))[0] < 1e-9


# -- 5. the correction is held, not extrapolated ---------------------------------------------------
def test_fit_log_holds_past_the_last_point():
    """Data up to |Vds| = 0.5 V rising as exp(3 s): the table's spline is flat from the knots past
    the data on (bounded); the fault's copy of the fit (every coefficient free) keeps rising."""
    vds = np.r_[np.asarray(H_FINE) * 2, 2 * H_STEP * np.arange(1, 21)]
    y = np.exp(3.0 * vds)
    held, free = fit_log(vds ** 2, y), fit_log_extrapolated(vds ** 2, y)
    far = np.array([1.5, 2.0, 2.5]) ** 2
    lh, lf = s_basis(far) @ held, s_basis(far) @ free
    inside = s_basis(vds ** 2) @ held
    assert np.max(np.abs(inside - 3.0 * vds)) < 0.05                # the fit itself
    assert np.ptp(lh) < 1e-9 and lh[0] < 3.0 * 0.8                  # held, near the last value
    assert lf[-1] > lf[0] + 0.5                                      # the fault extrapolates
    with pytest.raises(BenchwireError, match="positive ratio"):
        fit_log(vds ** 2, -y)


def test_hold_nodes_copies_the_node_above_and_the_fault_extrapolates():
    has = np.zeros((6, 3), bool)
    has[3:, 0] = True
    has[4:, 1] = True                       # column 2 empty
    coef = np.zeros((6, 3, 2))
    coef[3:, 0, 0] = [1.0, 2.0, 3.0]
    coef[4:, 1, 0] = [5.0, 6.0]
    held, n = hold_nodes(coef, has)
    assert n == 3 + 4 + 6
    np.testing.assert_array_equal(held[:3, 0, 0], [1.0, 1.0, 1.0])
    np.testing.assert_array_equal(held[:4, 1, 0], [5.0] * 4)
    np.testing.assert_array_equal(held[:, 2], held[:, 1])          # nearest fitted column
    fault, _ = extrapolate_nodes(coef, has)
    np.testing.assert_array_equal(fault[:3, 0, 0], [-2.0, -1.0, 0.0])


def test_table_correction_is_bounded(table, extrapolated):
    """Held: M stays within the range of its fitted nodes over the whole box, and the table meets
    every whole-box bar. (The synthetic correction does not depend on vg below threshold, so the
    planted fault, which extrapolates in vg, changes little here; it is caught on the kit's pfet
    tables, tests/test_device_box.py.)"""
    vg, vs, vd = _box_points(20000, seed=12, lo=BOX[0], hi=BOX[1])
    vm, w = (vs + vd) / 2, (vd - vs) ** 2
    m = table.M(vg, vm, w)
    assert np.all(np.isfinite(m)) and m.min() > 0.05 and m.max() < 20
    k = channel_true(vg, vs, vd) + junction_true(vg, vd)
    good = compare(table, Points(vg, vs, vd, np.zeros(vg.size, int)), k)
    assert good.failures() == []
    assert extrapolated.held_nodes == table.held_nodes > 0
    # The patch took effect on the copy only: the fault's log form differs, the module is as it was.
    assert not np.array_equal(extrapolated.c_log, table.c_log)
    assert tablemod.fit_log is fit_log and tablemod.hold_nodes is hold_nodes


# -- 6. range checks in every public function --------------------------------------------------------
CALLS = {
    "g": lambda t, x: t.g(x, 0.5), "log_g": lambda t, x: t.log_g(0.5, x),
    "f": lambda t, x: t.f(x, 0.5), "log_f": lambda t, x: t.log_f(0.5, x),
    "D": lambda t, x: t.D(0.9, x, 0.5), "M": lambda t, x: t.M(x, 0.5, 0.1),
    "channel": lambda t, x: t.channel(1.0, 0.2, x), "junction": lambda t, x: t.junction(0.5, x),
    "drain": lambda t, x: t.drain(x, 0.2, 0.9),
}


@pytest.mark.parametrize("call", list(CALLS))
@pytest.mark.parametrize("value, fails", [(V_HI + 2e-9, True), (V_HI + 5e-10, False), (V_HI, False),
                                          (V_LO - 2e-9, True), (V_LO - 5e-10, False), (np.nan, True)])
def test_check_range(call, value, fails, table):
    """Just past V_LO..V_HI (1 nV slack) raises a BenchwireError naming the table and the voltage."""
    if fails:
        with pytest.raises(BenchwireError, match=re.escape(f"table {NFET.name}: ")):
            CALLS[call](table, np.array([value]))
    else:
        assert np.isfinite(CALLS[call](table, np.array([value]))).all()


def test_M_checks_w(table):
    with pytest.raises(BenchwireError, match=re.escape(f"table {NFET.name}: w = ")):
        table.M(1.0, 0.5, -1e-3)
    with pytest.raises(BenchwireError, match="w = "):
        table.M(1.0, 0.5, (V_HI - V_LO) ** 2 + 1e-3)


def test_check_range_in_kit_coordinates(table):
    """A pfet table's box is checked after the kit-to-n-type conversion."""
    ptab = dataclasses.replace(table, spec=PFET)
    with pytest.raises(BenchwireError, match=re.escape(f"table {PFET.name}: vd = ")):
        ptab.drain_current(1.8 + 0.6, 0.0, 1.8, 1.8)     # n-type vd = -0.6 V < V_LO
    assert np.isfinite(ptab.drain_current(1.8 + 0.45, 0.0, 1.8, 1.8)).all()


# -- 7. storage ----------------------------------------------------------------------------------
def test_save_load_round_trip(tmp_path, table):
    path = tmp_path / "tables" / "nfet.npz"
    assert table.save(path) == path
    assert [p.name for p in path.parent.iterdir()] == ["nfet.npz"]    # no temporary left
    back = DeviceTable.load(path)
    assert back.spec == table.spec and back.source == str(path)
    for k in DeviceTable._SCALARS + DeviceTable._COUNTS:
        assert getattr(back, k) == getattr(table, k)
    vg, vs, vd = _box_points(seed=6)
    np.testing.assert_array_equal(back.drain(vg, vs, vd), table.drain(vg, vs, vd))


def test_load_damaged_missing_or_non_finite_file_names_it(tmp_path, table):
    bad = tmp_path / "bad.npz"
    bad.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(BenchwireError, match=re.escape(str(bad))):
        DeviceTable.load(bad)
    partial = tmp_path / "partial.npz"
    np.savez_compressed(partial, device=NFET.device, w=NFET.w, l=NFET.l)    # no arrays
    with pytest.raises(BenchwireError, match=re.escape(str(partial))):
        DeviceTable.load(partial)
    with pytest.raises(BenchwireError, match=re.escape(str(tmp_path / "absent.npz"))):
        DeviceTable.load(tmp_path / "absent.npz")
    nan = tmp_path / "nan.npz"
    poisoned = dataclasses.replace(table, c_lf=np.where(np.arange(table.c_lf.size).reshape(table.c_lf.shape) == 7,
                                                        np.nan, table.c_lf))
    poisoned.save(nan)
    with pytest.raises(BenchwireError, match=re.escape(f"{nan}: not a readable device table") + ".*c_lf"):
        DeviceTable.load(nan)


# -- 8. parse_sweep ------------------------------------------------------------------------------
G3 = 0.5   # 1/V^2: cubic coefficient of the polynomial channel, relative to g
G2 = 0.3   # 1/V: quadratic coefficient


def poly_channel(vg, vs, vd):
    """A channel exactly g V + c V^2 + d V^3 in V = vd - vs, g = g_true at vm (A)."""
    vm, vds = (vs + vd) / 2, vd - vs
    g = g_true(vg, vm)
    return g * vds * (1.0 + G2 * vds + G3 * vds ** 2)


def no_junction(vg, v):
    return np.zeros_like(np.asarray(v, float) + np.asarray(vg, float))


@pytest.fixture(scope="module")
def poly_waves():
    """Waves of the polynomial channel, without and with the leakage, per polarity."""
    return {(spec, j.__name__): deck_waves(spec, poly_channel, j)
            for spec in (NFET, PFET) for j in (no_junction, junction_true)}


@pytest.mark.parametrize("spec", [NFET, PFET], ids=["nfet", "pfet"])
def test_parse_sweep_recovers_g_by_richardson(spec, poly_waves):
    """Richardson removes the linear term of g(Vds): what is left is -d V1 V2 (V1, V2 the two
    small Vds), 2.5e-7 of g here; the plain estimate at 0.5 mV would be 1.5e-4 off."""
    d = parse_sweep(spec, poly_waves[spec, "no_junction"], DECK, key="k")
    v = grid()
    gg, mm = np.meshgrid(v, v, indexing="ij")
    g = g_true(gg, mm)
    v1, v2 = 2 * H_SMALL[0], 2 * H_SMALL[1]
    np.testing.assert_allclose(d.g, g * (1.0 - G3 * v1 * v2), rtol=1e-9, atol=1e-12 * g.max())
    big = g > 1e-6 * g.max()
    assert np.max(np.abs(d.g[big] / g[big] - 1.0)) < 1e-6 < G2 * v2
    np.testing.assert_array_equal(d.junction, 0.0)
    np.testing.assert_array_equal(d.vj, grid(J_STEP))
    vg, vm, vh = _current_rows()
    np.testing.assert_array_equal(d.vg, np.round(vg, 10))
    np.testing.assert_array_equal(d.vm, np.round(vm, 10))
    np.testing.assert_array_equal(d.vds, np.round(2 * vh, 10))
    np.testing.assert_allclose(d.idrain, poly_channel(vg, vm - vh, vm + vh), rtol=1e-12, atol=0)
    assert d.spec == spec and d.key == "k"


@pytest.mark.parametrize("spec", [NFET, PFET], ids=["nfet", "pfet"])
def test_parse_sweep_recovers_the_leakage(spec, poly_waves):
    """The leakage is the terminal current at Vds = 0 on the 12.5 mV grid, exactly, and gate by gate."""
    d = parse_sweep(spec, poly_waves[spec, "junction_true"], DECK)
    gj, vjj = np.meshgrid(grid(), grid(J_STEP), indexing="ij")
    np.testing.assert_allclose(d.junction, junction_true(gj, vjj), rtol=1e-12, atol=1e-30)
    assert np.ptp(d.junction[:, -1]) > 1e-13                     # it depends on the gate
    vg, vm, vh = _current_rows()
    np.testing.assert_allclose(d.idrain, poly_channel(vg, vm - vh, vm + vh) + junction_true(vg, vm + vh),
                               rtol=1e-12, atol=1e-24)
    # the leakage's own antisymmetric part is removed from g, node by node
    gg, mm = np.meshgrid(grid(), grid(), indexing="ij")
    g = g_true(gg, mm) * (1.0 - G3 * 4 * H_SMALL[0] * H_SMALL[1])
    slope = IS / VTH * np.exp(np.minimum(-mm / VTH, JCLIP)) + GL / GS * np.exp(np.minimum((mm - gg - GE) / GS, 30.0))
    rev = mm >= 0           # below, the synthetic junction's clipped exponent is a kink the spline rounds
    assert np.all((np.abs(d.g - g) <= 1e-6 * np.abs(g) + 1e-3 * slope)[rev])
    gidl = (mm >= 1.9) & (gg <= 0.0)                               # the leakage dominates there
    assert np.max(np.abs(d.g - g)[gidl]) < 1e-3 * np.max(slope[gidl])


def test_parse_sweep_measures_the_floor():
    """The floor is the largest antisymmetric current on the deep-off nodes: with currents rounded to
    QUANTUM it lies between QUANTUM / 2 and QUANTUM (the channel there is far below)."""
    d = parse_sweep(NFET, deck_waves(NFET, channel_true, junction_true, quantum=QUANTUM), DECK)
    assert QUANTUM / 2 <= d.floor <= QUANTUM
    v = grid()
    chans = [np.zeros((v.size, v.size)), np.full((v.size, v.size), 3e-18)]
    gg, mm = np.meshgrid(v, v, indexing="ij")
    chans[0][(gg <= mm - OFF_MARGIN) & (mm >= FLOOR_VM[0]) & (mm <= FLOOR_VM[1])] = -5e-18
    assert current_floor(v, chans) == 5e-18


def test_parse_sweep_of_kinked_device_builds_the_same_table(data):
    """The deck's waves of the kinked device (rounded to the floor) parse to sweep data whose table
    matches the fixture's within 0.5 % wherever the current is at least 1e-8 I_on."""
    d = parse_sweep(NFET, deck_waves(NFET, channel_true, junction_true, quantum=QUANTUM), DECK)
    for name in ("v", "vg", "vm", "vds"):
        np.testing.assert_array_equal(getattr(d, name), getattr(data, name))
    np.testing.assert_allclose(d.idrain, data.idrain, rtol=1e-9, atol=QUANTUM)
    t1, t2 = build_table(d), build_table(data)
    vg, vs, vd = _box_points(5000, seed=13, lo=BOX[0], hi=BOX[1])
    a, b = t1.drain(vg, vs, vd), t2.drain(vg, vs, vd)
    big = np.abs(b) > 1e-8 * t2.i_on
    assert np.max(np.abs(a[big] / b[big] - 1.0)) < 5e-3
    assert np.max(np.abs(a - b)[~big]) < 1e-10 * t2.i_on


@pytest.mark.parametrize("column", COLUMNS.split())
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_parse_sweep_non_finite_value_names_the_deck(column, value, poly_waves):
    """A NaN or inf anywhere (a conductance row, a current row) is an error naming the deck, column and row."""
    waves = {k: a.copy() for k, a in poly_waves[NFET, "no_junction"].items()}
    row = grid().size ** 2 + 5 if column.startswith("i") else len(waves[column]) - 3
    waves[column][row] = value
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: column '{column}' holds 1 non-finite value(s), "
                                                   f"first at row {row}")):
        parse_sweep(NFET, waves, DECK)


@pytest.mark.parametrize("extra", [-1, 1])
def test_parse_sweep_wrong_row_count_names_the_deck(extra, poly_waves):
    waves = poly_waves[NFET, "no_junction"]
    n = waves["v(gn)"].size
    cut = {k: np.r_[a, a[-1:]] if extra > 0 else a[:-1] for k, a in waves.items()}
    with pytest.raises(SpiceError, match=f"{DECK}: {n + extra} sweep rows, the deck asked for {n}"):
        parse_sweep(NFET, cut, DECK)


@pytest.mark.parametrize("column", COLUMNS.split())
def test_parse_sweep_missing_column_names_the_deck(column, poly_waves):
    waves = {k: a for k, a in poly_waves[NFET, "no_junction"].items() if k != column}
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: sweep output lacks column '{column}'")):
        parse_sweep(NFET, waves, DECK)


def test_parse_sweep_conductance_block_at_wrong_vh(poly_waves):
    waves = dict(poly_waves[NFET, "no_junction"])
    nb = grid().size ** 2
    h = waves["v(h)"].copy()
    h[:nb], h[nb:2 * nb] = h[nb:2 * nb].copy(), h[:nb].copy()
    waves["v(h)"] = h
    with pytest.raises(SpiceError, match=f"{DECK}: conductance block 0"):
        parse_sweep(NFET, waves, DECK)


def test_parse_sweep_leakage_block_out_of_order(poly_waves):
    waves = dict(poly_waves[NFET, "no_junction"])
    nb = grid().size ** 2
    h = waves["v(h)"].copy()
    h[2 * nb + 3] = 1e-3
    waves["v(h)"] = h
    with pytest.raises(SpiceError, match=f"{DECK}: leakage block"):
        parse_sweep(NFET, waves, DECK)


# -- 9. held-out points, regions and bars -------------------------------------------------------------
def on_sweep_node(vg, vs, vd, tol=1e-6):
    """True where vg and vm are on the V_STEP grid and Vds on the 2 H_STEP grid at once."""
    def on(x, step):
        q = x / step
        return np.abs(q - np.rint(q)) < tol
    return on(vg - V_LO, V_STEP) & on((vs + vd) / 2 - V_LO, V_STEP) & on(np.abs(vd - vs), 2 * H_STEP)


def test_held_out_points():
    """Deterministic for the seed, N_UNIFORM + N_SMALL points inside BOX, the last N_SMALL at small
    |Vds|, and none on a sweep node."""
    a, b = held_out_points(), held_out_points()
    for x, y in zip(a, b):
        np.testing.assert_array_equal(x, y)
    assert not np.array_equal(held_out_points(seed=1)[0], a[0])
    vg, vs, vd = a
    assert vg.shape == vs.shape == vd.shape == (N_UNIFORM + N_SMALL,)
    for x in a:
        assert np.all((x >= BOX[0]) & (x <= BOX[1]))
    assert np.all(np.abs(vd - vs)[N_UNIFORM:] < SMALL_VDS)
    assert not on_sweep_node(vg, vs, vd).any()
    assert on_sweep_node(np.array([1.0]), np.array([0.3]), np.array([0.9]))[0]
    assert not on_sweep_node(np.array([1.0]), np.array([0.3]), np.array([0.901]))[0]


def test_state_points_are_the_states_the_cells_visit():
    pts = box_points()
    assert len(pts) == N_UNIFORM + N_SMALL + accuracy.N_STACK + accuracy.N_PASS + accuracy.N_DRIVER
    for x in (pts.vg, pts.vs, pts.vd):
        assert np.all((x >= BOX[0]) & (x <= BOX[1]))
    assert [int(np.sum(pts.set_index == k)) for k in range(len(SETS))] == \
        [N_UNIFORM, N_SMALL, accuracy.N_STACK, accuracy.N_PASS, accuracy.N_DRIVER]
    st = pts.set_index == 2
    assert np.all(pts.vg[st] <= 1.8) and np.all(pts.vs[st] <= 1.2) and np.all(pts.vd[st] >= pts.vs[st])
    pg = pts.set_index == 3
    assert np.all((pts.vs[pg] >= 0) & (pts.vs[pg] <= 1.8) & (pts.vd[pg] >= 0) & (pts.vd[pg] <= 1.8))
    on, off = np.abs(pts.vg[pg] - 1.8) <= 0.1, np.abs(pts.vg[pg]) <= 0.1
    assert on.sum() >= 100 and off.sum() >= 100
    dr = pts.set_index == 4
    assert np.all(np.abs(pts.vg[dr]) <= 0.1)
    rail = np.minimum(np.minimum(np.abs(pts.vs[dr]), np.abs(pts.vs[dr] - 1.8)),
                      np.minimum(np.abs(pts.vd[dr]), np.abs(pts.vd[dr] - 1.8)))
    assert np.all(rail <= 0.1)
    assert not on_sweep_node(pts.vg, pts.vs, pts.vd).any()
    np.testing.assert_array_equal(state_points()[0], state_points()[0])


def test_region_masks_partition_the_points():
    rng = np.random.default_rng(14)
    above = rng.random(3000) < 0.4
    vds = rng.uniform(-1, 1, 3000)
    kit = 10.0 ** rng.uniform(-14, -3, 3000) * np.sign(rng.uniform(-1, 1, 3000))
    m = region_masks(above, vds, kit, 1e-4)
    assert list(m) == list(SCOPES)
    total = sum(m[r].astype(int) for r in REGIONS)
    np.testing.assert_array_equal(total, 1)
    np.testing.assert_array_equal(m[accuracy.ALL_SCOPE], True)
    np.testing.assert_array_equal(m[accuracy.OFF_SCOPE], np.abs(kit) < 1e-7)


def test_scope_stats_by_kind():
    err = np.array([1e-6, -2e-6, 3e-6, -4e-6, 0.5e-6])
    kit = np.array([1e-4, 1e-4, 1e-4, 1e-4, 1e-12])
    masks = {REGIONS[0]: np.array([1, 1, 1, 1, 0], bool), REGIONS[3]: np.array([0, 0, 0, 0, 1], bool),
             REGIONS[1]: np.zeros(5, bool)}
    a, off, empty = scope_stats(err, kit, 1e-3, masks)
    assert (a.n, off.n, empty.n) == (4, 1, 0)
    assert a.rms == pytest.approx(np.sqrt(np.mean([1e-4, 4e-4, 9e-4, 16e-4])), rel=1e-12)
    assert a.p95 == pytest.approx(np.percentile([0.01, 0.02, 0.03, 0.04], 95), rel=1e-12)
    assert a.worst == pytest.approx(0.04, rel=1e-12)
    assert off.worst == pytest.approx(0.5e-6 / 1e-3, rel=1e-12)                  # absolute, over I_on
    assert np.isnan(empty.rms) and empty.failures() == [f"{REGIONS[1]}: no held-out point"]


@pytest.mark.parametrize("bar", BARS, ids=lambda b: f"{b.scope}-{b.metric}")
@pytest.mark.parametrize("side", [1.055, 0.945])
def test_each_bar_just_past_and_just_inside(bar, side):
    """A value 5.5 % past a bar fails with a message naming scope and metric; 5.5 % inside passes.
    The scope's other bars held at 90 % of theirs."""
    vals = {b.metric: 0.9 * b.limit for b in BARS if b.scope == bar.scope}
    vals[bar.metric] = side * bar.limit
    stats = RegionStats(bar.scope, 50, vals.get("rms", 0.0), vals.get("p95", 0.0), vals.get("worst", 0.0))
    out = stats.failures()
    if side > 1:
        assert len(out) == 1 and out[0].startswith(f"{bar.scope}: {bar.metric} ")
    else:
        assert out == []
    nan = dataclasses.replace(stats, **{bar.metric: float("nan")})
    assert any(f.startswith(f"{bar.scope}: {bar.metric} ") for f in nan.failures())


def test_bars_are_the_stated_ones():
    """The bars of reports/devices.md and the issue: 5 % of I_on anywhere, 1e-3 I_on for off devices,
    the relative bars above threshold, rms 5 % / worst 25 % in weak inversion, 1e-8 I_on off."""
    got = {(b.scope, b.metric): b.limit for b in BARS}
    assert got == {("every point", "worst"): 0.05, ("kit current < 1e-3 I_on", "worst"): 1e-3,
                   (REGIONS[0], "rms"): 0.02, (REGIONS[0], "p95"): 0.04,
                   (REGIONS[1], "rms"): 0.05, (REGIONS[1], "p95"): 0.08,
                   (REGIONS[2], "rms"): 0.05, (REGIONS[2], "worst"): 0.25, (REGIONS[3], "worst"): 1e-8}
    assert KIND == {"every point": "abs", "kit current < 1e-3 I_on": "abs", REGIONS[0]: "rel",
                    REGIONS[1]: "rel", REGIONS[2]: "rel", REGIONS[3]: "abs"}


def test_compare_passes_the_table_and_catches_gross_faults(table):
    """The synthetic device as the kit at the project's points: every bar met. A table 2x the current,
    or with source and drain swapped (the sign), or off by 5.5 % above threshold, fails."""
    pts = box_points()
    kit = channel_true(pts.vg, pts.vs, pts.vd) + junction_true(pts.vg, pts.vd)
    acc = compare(table, pts, kit)
    assert acc.failures() == []
    assert [s.scope for s in acc.stats] == list(SCOPES) and all(s.n > 0 for s in acc.stats)

    class Scaled:
        def __init__(self, k, swap=False):
            self.k, self.swap, self.spec, self.g_on, self.i_on = k, swap, table.spec, table.g_on, table.i_on

        def g(self, vg, u):
            return table.g(vg, u)

        def drain(self, vg, vs, vd):
            if self.swap:
                return table.drain(vg, vd, vs)
            return self.k * table.drain(vg, vs, vd)

    for fault, scope in ((Scaled(2.0), "every point"), (Scaled(1.0, swap=True), "every point"),
                         (Scaled(1.055), REGIONS[0])):
        assert any(f.startswith(f"{NFET.name}: {scope}:") for f in compare(fault, pts, kit).failures())
