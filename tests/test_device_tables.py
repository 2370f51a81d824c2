"""Device current tables on a synthetic FET: sweep parsing, the symmetric table, the mirrored fault, accuracy gates.

No ngspice and no kit: the "device" is analytic, in n-type coordinates relative to the bulk.

* Channel (body-referenced charge sheet): conductance at Vds = 0
  ``g(vg, u) = BETA * PHI * softplus((vg - VT0 - NBODY * u) / PHI)`` (S), smooth and positive;
  the long-channel current ``D = integral of g du from vs to vd``, exact through the dilogarithm.
* A BSIM-like kink: ``Id = D / (1 + |Vds| / VC)``, so d2Id/dVds2 jumps at Vds = 0 as the
  kit's BSIM4 current does (a term in |Vds| * Vds).
* Junction: ``IS * (1 - exp(-v / VTH))`` into the terminal (forward below the bulk), exponent clipped.

The sweep data are filled the way ``parse_sweep`` fills them (the deck's row order, see
``_current_rows``), and the table is built once per module (about 1 s).
"""
from __future__ import annotations

import dataclasses
import re

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline, make_interp_spline
from scipy.special import spence

from benchwire.devices.accuracy import (BARS, BOX, N_SMALL, N_UNIFORM, SMALL_VDS, RegionStats,
                                        held_out_points, region_stats, regions)
from benchwire.devices.sweep import (COLUMNS, H_FINE, H_SMALL, H_STEP, V_HI, V_LO, V_STEP, DeviceSpec,
                                     SweepData, grid, h_max, parse_sweep)
from benchwire.devices.table import (BLEND, MIN_WINDOW, N_LIN, VDD, W1, WINDOW, DeviceTable, blend,
                                     build_F, build_mirrored, build_table, fit_window, window_basis)
from benchwire.errors import BenchwireError, SpiceError
from benchwire.symmetry.measure import GUMMEL_LIMIT, gummel_ratio, one_sided_second_derivatives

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


def junction_true(v):
    """Junction current (A) into a terminal at v (V)."""
    return IS * (1.0 - np.exp(np.minimum(-np.asarray(v, float) / VTH, JCLIP)))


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


def deck_waves(spec: DeviceSpec, channel, junction) -> dict[str, np.ndarray]:
    """The ``waves`` a sweep deck of ``spec`` would write for an n-type device ``channel(vg, vs, vd)``.

    Conductance blocks: ``dc vm ... vgn ...`` at each H_SMALL (vgn outer, vm inner); then the
    current blocks of :func:`_current_rows`. ``i(ed)``/``i(es)`` flow out of the device terminal,
    in kit polarity.
    """
    v = grid()
    gg, mm = np.meshgrid(v, v, indexing="ij")
    blocks = [(gg.ravel(), mm.ravel(), np.full(gg.size, h)) for h in H_SMALL]
    blocks.append(_current_rows())
    gn, m, h = (np.concatenate(c) for c in zip(*blocks))
    vd, vs = m + h, m - h
    ich = channel(gn, vs, vd)
    into_d, into_s = ich + junction(vd), -ich + junction(vs)
    p = spec.polarity
    return {"v(gn)": gn, "v(m)": m, "v(h)": h, "i(ed)": -p * into_d, "i(es)": -p * into_s}


def synthetic_sweep(spec: DeviceSpec) -> SweepData:
    """SweepData of the synthetic device, filled as parse_sweep fills it (g and junction exact)."""
    v = grid()
    vg, vm, vh = _current_rows()
    vds = np.round(2 * vh, 10)
    vd, vs = vm + vds / 2, vm - vds / 2
    gg, uu = np.meshgrid(v, v, indexing="ij")
    return SweepData(spec=spec, v=v, g=g_true(gg, uu), junction=junction_true(v), vg=np.round(vg, 10),
                     vm=np.round(vm, 10), vds=vds, idrain=channel_true(vg, vs, vd) + junction_true(vd),
                     key="synthetic")


def full(x, n):
    return np.full(n, float(x))


@pytest.fixture(scope="module")
def data() -> SweepData:
    return synthetic_sweep(NFET)


@pytest.fixture(scope="module")
def table(data) -> DeviceTable:
    return build_table(data)


@pytest.fixture(scope="module")
def mirrored(data):
    return build_mirrored(data)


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


def test_build_table_needs_a_conducting_on_state(data):
    """No point at (vg, vs, vd) = (VDD, 0, VDD), or a non-positive on-current: an error naming the sweep."""
    on = (data.vg == VDD) & (data.vm == VDD / 2) & (data.vds == VDD)
    assert on.sum() == 1
    keep = ~on
    cut = dataclasses.replace(data, **{k: getattr(data, k)[keep] for k in ("vg", "vm", "vds", "idrain")})
    with pytest.raises(BenchwireError, match=re.escape(f"sweep {NFET.name}: no point at the on-state bias")):
        build_table(cut)
    with pytest.raises(BenchwireError, match=re.escape(f"sweep {NFET.name}: on-state conductance")):
        build_table(dataclasses.replace(data, idrain=-data.idrain))


# -- 1. build_F ----------------------------------------------------------------------------------
def test_build_F_is_the_top_referenced_antiderivative_of_g(data, table):
    """dF/dv equals an independent (FITPACK) interpolation of g; F(vg, V_HI) = 0; a node row is
    scipy's BSpline antiderivative of the row's interpolating spline, referred to V_HI."""
    v, g = data.v, data.g
    c = build_F(v, g)[2]
    np.testing.assert_array_equal(c, table.c_f)
    gmax = float(g.max())
    rng = np.random.default_rng(2)
    vg = rng.uniform(V_LO, V_HI, 400)
    x = rng.uniform(V_LO + 0.01, V_HI - 0.01, 400)
    x = np.where(np.abs((x - V_LO) / V_STEP - np.rint((x - V_LO) / V_STEP)) < 0.05, x + 0.01, x)   # off-node
    h = 1e-5
    dF = (table.F(vg, x + h) - table.F(vg, x - h)) / (2 * h)
    ref = RectBivariateSpline(v, v, g, kx=3, ky=3, s=0).ev(vg, x)
    # central difference of a quartic: error h^2 F'''/6, below 1e-8 of g at this step
    np.testing.assert_allclose(dF, ref, rtol=0, atol=1e-8 * gmax)
    np.testing.assert_allclose(table.g(vg, x), ref, rtol=0, atol=1e-12 * gmax)
    # top-referenced: zero at V_HI for every gate voltage, on and off the nodes
    assert np.max(np.abs(table.F(vg, full(V_HI, vg.size)))) <= 1e-15 * gmax
    # one row at a node: the exact antiderivative
    i = int(np.argmin(np.abs(v - VDD)))
    anti = make_interp_spline(v, g[i], k=3).antiderivative()
    want = anti(x) - anti(V_HI)
    np.testing.assert_allclose(table.F(full(v[i], x.size), x), want, rtol=0, atol=1e-12 * np.max(np.abs(want)))
    # and the stored conductance spline reproduces g at the nodes
    gg, uu = np.meshgrid(v, v, indexing="ij")
    np.testing.assert_allclose(table.g(gg.ravel(), uu.ravel()), g.ravel(), rtol=0, atol=1e-12 * gmax)


# -- 2. odd symmetry and kit coordinates ---------------------------------------------------------
def _box_points(n=500, seed=3):
    return np.random.default_rng(seed).uniform(V_LO, V_HI, size=(3, n))


def test_channel_is_odd_under_source_drain_swap(table, mirrored):
    """Swapping source and drain negates the channel current (by construction: to rounding)."""
    vg, vs, vd = _box_points()
    for tab in (table, mirrored):
        a, b = tab.channel(vg, vs, vd), tab.channel(vg, vd, vs)
        assert np.max(np.abs(a)) > 1e-5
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
    # a pfet on (bulk and source at 1.8 V, gate and drain at 0) drives current out of its drain
    on = ptab.drain_current(0.0, 0.0, 1.8, 1.8)
    assert on[0] < 0
    assert -on[0] == pytest.approx(float(tab.drain(np.array([VDD]), np.array([0.0]), np.array([VDD]))[0]),
                                   rel=1e-12)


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
    assert ratios[0] < GUMMEL_LIMIT      # measured ~1e-7: zero up to rounding
    assert ratios[1] > 0.1               # measured 1.0: the kink is the largest curvature
    # the synthetic kit itself has the kink: the check sees it in the data the tables were fitted to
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
    cannot follow: 2.5 % at the window's end, carried a little past it by the C1 join) plus the
    interpolation of M's coefficients between nodes. Measured: max 2.8 %, rms 1.3 % (365 points);
    bound: the form's floor + 1 %, rms within the project's 2 % bar. D alone is within 3e-7."""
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
    # the long-channel part D is near exact there: the error is M's, not F's
    d_rel = (table.F(vg[sel], vd[sel]) - table.F(vg[sel], vs[sel])) / d_true(vg[sel], vs[sel], vd[sel]) - 1.0
    assert np.max(np.abs(d_rel)) < 1e-5


def test_accuracy_held_out_points_pass_the_bars(table):
    """The project's own held-out points, regions and bars, with the synthetic device as the kit."""
    vg, vs, vd = held_out_points()
    kit = channel_true(vg, vs, vd) + junction_true(vd)
    masks, leak = regions(table, vg, vs, vd, kit)
    rel = np.where(leak, 0.0, (table.drain(vg, vs, vd) - kit) / np.where(leak, 1.0, np.abs(kit)))
    stats = region_stats(rel, masks)
    assert [s.region for s in stats] == list(BARS)
    assert all(s.n > 0 for s in stats)
    assert [f for s in stats for f in s.failures()] == []


@pytest.mark.parametrize("vg, vm", STRONG)
def test_window_form_is_linear_in_w_inside_the_window(vg, vm, table):
    """At blend weight 1, M(vg, vm, w) = m0 + m1 w exactly for w <= W1, and bends beyond."""
    assert blend(table.g(full(vg, 1), full(vm, 1)) / table.g_on)[0] == 1.0
    inside = np.linspace(0.0, W1, 41)
    m = table.M(full(vg, inside.size), full(vm, inside.size), inside)
    assert np.max(np.abs(np.diff(m, 2))) <= 1e-12 * np.max(np.abs(m))
    outside = np.linspace(W1, W1 + 0.5, 41)
    m = table.M(full(vg, outside.size), full(vm, outside.size), outside)
    assert np.max(np.abs(np.diff(m, 2))) > 1e-6 * np.max(np.abs(m))


def test_window_basis_and_fit_window():
    """Outer columns vanish (with their slope) up to W1; a window needs MIN_WINDOW points; a linear
    M is recovered exactly, with no outer terms."""
    w = np.linspace(0.0, 2.0, 401)
    b = window_basis(w)
    assert b.shape == (w.size, N_LIN)
    assert np.all(b[w <= W1, 2:] == 0) and np.all(b[w > W1, 2:4] > 0)
    vds = np.r_[2 * np.asarray(H_FINE), 2 * H_STEP * np.arange(1, 80)]
    y = 0.97 - 0.3 * vds ** 2
    c = fit_window(vds ** 2, y, np.ones_like(y))
    np.testing.assert_allclose(c[:2], [0.97, -0.3], rtol=1e-10)
    assert np.max(np.abs(c[2:])) < 1e-8
    few = vds[:MIN_WINDOW]
    assert fit_window(few[:-1] ** 2, np.ones(MIN_WINDOW - 1), np.ones(MIN_WINDOW - 1)) is None
    assert fit_window(few ** 2, np.ones(MIN_WINDOW), np.ones(MIN_WINDOW)) is not None


def test_blend_is_a_c2_step_between_its_bounds():
    lo, hi = BLEND
    assert blend(np.array([lo - 0.1, lo, hi, hi + 0.1])).tolist() == [0.0, 0.0, 1.0, 1.0]
    r = np.linspace(lo, hi, 301)
    assert np.all(np.diff(blend(r)) > 0)
    eps = 1e-4   # C2 ends: it leaves 0 and 1 as eps^3 (a C1 step would be 3e-7 off here)
    assert blend(np.array([lo + eps]))[0] < 1e-9 and 1 - blend(np.array([hi - eps]))[0] < 1e-9


# -- 5. range check ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["vg", "vs", "vd"])
@pytest.mark.parametrize("value, fails", [(V_HI + 2e-9, True), (V_HI + 5e-10, False), (V_HI, False),
                                          (V_LO - 2e-9, True), (V_LO - 5e-10, False), (np.nan, True)])
def test_check_range(name, value, fails, table):
    """Just past V_LO..V_HI (1 nV slack) raises a BenchwireError naming the table and the voltage."""
    volts = {"vg": np.array([1.0]), "vs": np.array([0.2]), "vd": np.array([0.9])}
    volts[name] = np.array([value])
    if fails:
        with pytest.raises(BenchwireError, match=re.escape(f"table {NFET.name}: {name} = ")):
            table.channel(**volts)
    else:
        assert np.isfinite(table.channel(**volts)).all()


def test_check_range_in_kit_coordinates(table):
    """A pfet table's box is checked after the kit-to-n-type conversion."""
    ptab = dataclasses.replace(table, spec=PFET)
    with pytest.raises(BenchwireError, match=re.escape(f"table {PFET.name}: vd = ")):
        ptab.drain_current(1.8 + 0.6, 0.0, 1.8, 1.8)     # n-type vd = -0.6 V < V_LO
    assert np.isfinite(ptab.drain_current(1.8 + 0.45, 0.0, 1.8, 1.8)).all()


# -- 6. storage ----------------------------------------------------------------------------------
def test_save_load_round_trip(tmp_path, table):
    path = tmp_path / "tables" / "nfet.npz"
    assert table.save(path) == path
    assert [p.name for p in path.parent.iterdir()] == ["nfet.npz"]    # no temporary left
    back = DeviceTable.load(path)
    assert back.spec == table.spec and back.source == str(path)
    assert (back.g_on, back.i_on, back.strong_nodes, back.weak_nodes) == \
        (table.g_on, table.i_on, table.strong_nodes, table.weak_nodes)
    vg, vs, vd = _box_points(seed=6)
    np.testing.assert_array_equal(back.drain(vg, vs, vd), table.drain(vg, vs, vd))


def test_load_damaged_or_missing_file_names_it(tmp_path, table):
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


# -- 7. parse_sweep ------------------------------------------------------------------------------
G3 = 0.5   # 1/V^2: cubic coefficient of the polynomial channel, relative to g
G2 = 0.3   # 1/V: quadratic coefficient


def poly_channel(vg, vs, vd):
    """A channel exactly g V + c V^2 + d V^3 in V = vd - vs, g = g_true at vm (A)."""
    vm, vds = (vs + vd) / 2, vd - vs
    g = g_true(vg, vm)
    return g * vds * (1.0 + G2 * vds + G3 * vds ** 2)


def no_junction(v):
    return np.zeros_like(v)


@pytest.fixture(scope="module")
def poly_waves():
    """Waves of the polynomial channel, without and with the junction, per polarity."""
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
    vg, vm, vh = _current_rows()
    np.testing.assert_array_equal(d.vg, np.round(vg, 10))
    np.testing.assert_array_equal(d.vm, np.round(vm, 10))
    np.testing.assert_array_equal(d.vds, np.round(2 * vh, 10))
    np.testing.assert_allclose(d.idrain, poly_channel(vg, vm - vh, vm + vh), rtol=1e-12, atol=0)
    assert d.spec == spec and d.key == "k"


@pytest.mark.parametrize("spec", [NFET, PFET], ids=["nfet", "pfet"])
def test_parse_sweep_recovers_junction(spec, poly_waves):
    """The junction is the symmetric part at the smaller vh, averaged over vg: (J(v+h) + J(v-h)) / 2
    to rounding, and J(v) to (h / VTH)^2 / 2 = 5e-5."""
    d = parse_sweep(spec, poly_waves[spec, "junction_true"], DECK)
    v, h = grid(), H_SMALL[1]
    np.testing.assert_allclose(d.junction, (junction_true(v + h) + junction_true(v - h)) / 2, rtol=1e-6,
                               atol=1e-21)
    np.testing.assert_allclose(d.junction, junction_true(v), rtol=1e-4, atol=1e-19)
    vg, vm, vh = _current_rows()
    np.testing.assert_allclose(d.idrain, poly_channel(vg, vm - vh, vm + vh) + junction_true(vm + vh),
                               rtol=1e-12, atol=1e-24)


def test_parse_sweep_of_kinked_device_matches_the_fixture(data):
    """The deck's waves of the kinked device parse to the sweep data the tables are built from.

    g is compared where the channel potential is at or above the bulk: below it the forward
    junction's conductance enters the antisymmetric part of the terminal currents (see the report)."""
    d = parse_sweep(NFET, deck_waves(NFET, channel_true, junction_true), DECK)
    for name in ("v", "vg", "vm", "vds"):
        np.testing.assert_array_equal(getattr(d, name), getattr(data, name))
    np.testing.assert_allclose(d.idrain, data.idrain, rtol=1e-9, atol=1e-24)
    rev = data.v >= 0
    np.testing.assert_allclose(d.g[:, rev], data.g[:, rev], rtol=1e-4, atol=1e-9 * data.g.max())
    np.testing.assert_allclose(d.junction, data.junction, rtol=1e-4, atol=1e-19)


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


# -- 8. held-out points and the bars ---------------------------------------------------------------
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
    # the node test itself finds a node, and misses a point 1 mV off it
    assert on_sweep_node(np.array([1.0]), np.array([0.3]), np.array([0.9]))[0]
    assert not on_sweep_node(np.array([1.0]), np.array([0.3]), np.array([0.901]))[0]


@pytest.mark.parametrize("region", list(BARS))
def test_region_failures_just_past_each_bar(region):
    rms_bar, p95_bar = BARS[region]

    def fails(rms, p95, n=50):
        return RegionStats(region, n, rms, p95, max(rms, p95)).failures()

    assert fails(0.9 * rms_bar, 0.9 * p95_bar) == []
    assert fails(rms_bar, p95_bar) == []
    out = fails(1.1 * rms_bar, 0.9 * p95_bar)
    assert len(out) == 1 and out[0].startswith(f"{region}: rms")
    out = fails(0.9 * rms_bar, 1.1 * p95_bar)
    assert len(out) == 1 and out[0].startswith(f"{region}: p95")
    assert len(fails(1.1 * rms_bar, 1.1 * p95_bar)) == 2
    assert fails(0.0, 0.0, n=0) == [f"{region}: no held-out point"]
    assert len(fails(float("nan"), 0.0)) == 1


def test_region_stats():
    rel = np.array([0.01, -0.02, 0.03, -0.04, 0.5])
    masks = {"a": np.array([1, 1, 1, 1, 0], bool), "b": np.zeros(5, bool)}
    a, b = region_stats(rel, masks)
    assert (a.region, a.n, b.region, b.n) == ("a", 4, "b", 0)
    assert a.rms == pytest.approx(np.sqrt(np.mean([1e-4, 4e-4, 9e-4, 16e-4])), rel=1e-12)
    assert a.p95 == pytest.approx(np.percentile([0.01, 0.02, 0.03, 0.04], 95), rel=1e-12)
    assert a.worst == pytest.approx(0.04, rel=1e-12)
    assert np.isnan(b.rms)
