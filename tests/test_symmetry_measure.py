"""Harmonic and Gummel measurements on synthetic currents: recovery, gates just past each limit, bad input, PNGs."""
import numpy as np
import pytest

from benchwire.errors import BenchwireError
from benchwire.symmetry.measure import (EXPECTED_SLOPES, GUMMEL_LIMIT, SLOPE_TOLERANCE, gummel_failures,
                                        gummel_ratio, gummel_steps_failures, gummel_two_steps, harmonic_slopes,
                                        harmonics_fft, harmonics_lsq, loglog_slope, one_sided_second_derivatives,
                                        second_derivative, slope_failures)
from benchwire.symmetry.plots import GummelSeries, plot_gummel, plot_harmonics

N = 256
THETA = 2 * np.pi * np.arange(N) / N
AMPS = np.linspace(0.16, 0.44, 8)  # the paper's drive amplitudes, V
COEF = (2e-3, 3e-4, 5e-5)  # a_k, A / V**p_k
PHASE = (0.3, -1.1, 2.0)
H = 0.25e-3
VX = H * np.arange(-40, 41)  # -10..10 mV
G, D = 1e-3, 5e-2  # S, A/V**3
K = H / 2  # the fine step h/2 of the two-step Gummel figure, V
VX2 = K * np.arange(-80, 81)  # -10..10 mV at h/2, the bench's grid
SHORT = K * np.arange(-12, 13)  # -1.5..1.5 mV at h/2: there a quintic's h**3 error is large against the window
Q = 150.0  # A/V**5


def synthetic(exponents, amps=AMPS):
    """Currents sum_k a_k A**p_k cos(k theta + phi_k) plus a DC term, one row per amplitude (A)."""
    return np.array([1e-4 + sum(a * amp**p * np.cos(k * THETA + ph)
                                for k, (a, p, ph) in enumerate(zip(COEF, exponents, PHASE), start=1))
                     for amp in amps])


def slopes_of(currents):
    return harmonic_slopes(AMPS, np.array([harmonics_fft(i) for i in currents]))


def driven(func):
    """Currents of a static i(v) driven with v = A cos(theta), one row per amplitude."""
    return np.array([func(amp * np.cos(THETA)) for amp in AMPS])


def test_fft_and_lsq_recover_magnitudes_and_slopes():
    exps = (1.0, 2.0, 3.0)
    currents = synthetic(exps)
    want = np.array([[a * amp**p for a, p in zip(COEF, exps)] for amp in AMPS])
    fft = np.array([harmonics_fft(i) for i in currents])
    lsq = np.array([harmonics_lsq(THETA, i) for i in currents])
    np.testing.assert_allclose(fft, want, rtol=1e-9)
    np.testing.assert_allclose(lsq, want, rtol=1e-9)
    np.testing.assert_allclose(harmonic_slopes(AMPS, fft), exps, rtol=0, atol=1e-9)
    assert loglog_slope(AMPS, fft[:, 2]).max_residual < 1e-9
    assert slope_failures(harmonic_slopes(AMPS, fft)) == []


@pytest.mark.parametrize("harmonic", [1, 2, 3])
@pytest.mark.parametrize("offset, fails", [(0.16, True), (-0.16, True), (0.14, False), (-0.14, False)])
def test_slope_gate_just_past_and_just_inside(harmonic, offset, fails):
    exps = list(EXPECTED_SLOPES)
    exps[harmonic - 1] += offset
    slopes = slopes_of(synthetic(exps))
    assert abs(slopes[harmonic - 1] - exps[harmonic - 1]) < 1e-9
    failures = slope_failures(slopes, label="nokit nfet")
    assert len(failures) == int(fails)
    if fails:
        assert failures[0].startswith(f"nokit nfet: H{harmonic} slope")
        assert f"tolerance {SLOPE_TOLERANCE:g}" in failures[0]


def test_polynomial_device_gives_slopes_one_two_three():
    g, a2, a3 = 1e-3, 2e-4, 1e-4
    slopes = slopes_of(driven(lambda v: g * v + a2 * v**2 + a3 * v**3))
    assert np.all(np.abs(slopes - EXPECTED_SLOPES) < 0.05)
    assert slope_failures(slopes) == []


def test_kinked_odd_device_gives_third_harmonic_slope_two():
    g, a2, c = 1e-3, 2e-4, 5e-5
    currents = driven(lambda v: g * v + a2 * v**2 + c * v * np.abs(v))
    # cos|cos| has a 3rd harmonic of 8/(15 pi): H3 = c A**2 8/(15 pi), slope 2 as in the paper's BSIM4 figure.
    np.testing.assert_allclose(harmonics_fft(currents[-1])[2], c * AMPS[-1]**2 * 8 / (15 * np.pi), rtol=1e-6)
    slopes = slopes_of(currents)
    assert abs(slopes[2] - 2.0) < 0.05
    assert abs(slopes[0] - 1.0) < 0.05 and abs(slopes[1] - 2.0) < 0.05
    failures = slope_failures(slopes)
    assert len(failures) == 1 and "H3 slope" in failures[0]


def test_fft_agrees_with_lsq_and_catches_a_factor_of_two():
    rng = np.random.default_rng(20240607)
    # Harmonics up to 20, above fit_order 12: on uniform samples the omitted ones are orthogonal, no leakage.
    k = np.arange(21)
    amp, ph = rng.uniform(0.1, 1.0, k.size) * 1e-3 / (1 + k) ** 2, rng.uniform(-np.pi, np.pi, k.size)
    i = np.cos(np.outer(THETA, k) + ph) @ amp
    fft, lsq = harmonics_fft(i, 5), harmonics_lsq(THETA, i, 5)
    np.testing.assert_allclose(fft, lsq, rtol=1e-9)
    np.testing.assert_allclose(fft, amp[1:6], rtol=1e-9)
    ratio = harmonics_fft(2 * i, 5) / lsq
    np.testing.assert_allclose(ratio, 2.0, rtol=1e-9)
    assert not np.allclose(harmonics_fft(2 * i, 5), lsq, rtol=0.5)


def test_lsq_on_non_uniform_phases_needs_the_fit_order():
    rng = np.random.default_rng(3)
    theta = np.sort(rng.uniform(0, 2 * np.pi, 400))
    k = np.arange(1, 7)
    amp = 1e-3 / k**2
    i = np.cos(np.outer(theta, k) + 0.4 * k) @ amp
    np.testing.assert_allclose(harmonics_lsq(theta, i, 3, fit_order=12), amp[:3], rtol=1e-9)
    truncated = harmonics_lsq(theta, i, 3, fit_order=3)  # harmonics 4..6 leak into 1..3
    assert np.max(np.abs(truncated / amp[:3] - 1)) > 1e-3


@pytest.mark.parametrize("c", [0.02, -0.02])
def test_gummel_kinked_current_fails_with_signed_limits(c):
    i = G * VX + c * VX * np.abs(VX)
    res = gummel_ratio(VX, i)
    assert res.ratio > 0.5
    assert res.d2_plus == pytest.approx(2 * c, rel=1e-6)
    assert res.d2_minus == pytest.approx(-2 * c, rel=1e-6)
    assert np.sign(res.d2_plus) == np.sign(c) == -np.sign(res.d2_minus)
    assert gummel_failures(res.ratio, label="nokit nfet")[0].startswith("nokit nfet: |d2Id/dVx2| at Vx = 0")
    # A central second difference at exactly 0 is 0 for any odd current, kinked or not.
    vx_in, d2 = second_derivative(VX, i)
    assert vx_in[39] == 0 and abs(d2[39]) < 1e-9 * abs(c)
    assert np.all(np.abs(np.abs(d2[vx_in != 0]) - 2 * abs(c)) < 1e-6 * abs(c))


def test_gummel_smooth_odd_current_passes():
    res = gummel_ratio(VX, G * VX + D * VX**3)
    assert res.ratio < 1e-6
    assert res.d2_max == pytest.approx(6 * D * 39 * H, rel=1e-6)  # interior points reach 39 h
    assert gummel_failures(res.ratio) == []


def kink_for_ratio(r):
    """c giving ratio r for i = G vx + D vx**3 + c vx|vx| (c, D > 0).

    d2 = 6 D vx + 2 c sign(vx); the largest central difference is at vx = 39 h, so
    r = 2c / (2c + 6 D 39 h)  ->  c = r 6 D 39 h / (2 (1 - r)).
    """
    return r * 6 * D * 39 * H / (2 * (1 - r))


@pytest.mark.parametrize("r, fails", [(0.011, True), (0.009, False)])
def test_gummel_gate_just_past_and_just_inside(r, fails):
    c = kink_for_ratio(r)
    res = gummel_ratio(VX, G * VX + D * VX**3 + c * VX * np.abs(VX))
    assert res.ratio == pytest.approx(r, rel=1e-6)  # checks the formula above numerically
    assert res.d2_plus == pytest.approx(2 * c, rel=1e-6) and res.d2_minus == pytest.approx(-2 * c, rel=1e-6)
    assert len(gummel_failures(res.ratio)) == int(fails)
    assert (res.ratio > GUMMEL_LIMIT) == fails


def test_two_steps_smooth_odd_cubic_quintic_converges_as_h_cubed_and_passes():
    g = gummel_two_steps(VX2, G * VX2 + D * VX2**3 + Q * VX2**5)
    assert g.h == pytest.approx(H, rel=1e-12)
    # The one-sided formula is exact for the cubic and reads -120 Q step**3 of the quintic (+ on the 0- side).
    assert g.coarse.d2_plus == pytest.approx(-120 * Q * H**3, rel=1e-4)
    assert g.fine.d2_plus == pytest.approx(-120 * Q * K**3, rel=1e-3)
    assert g.coarse.d2_minus == pytest.approx(120 * Q * H**3, rel=1e-4)
    assert g.coarse.d2_plus / g.fine.d2_plus == pytest.approx(8.0, rel=1e-3)
    # Converged: the h**3 term removed, both limits at rounding level.
    assert max(abs(g.d2_plus), abs(g.d2_minus)) < 1e-3 * abs(g.fine.d2_plus)
    assert g.ratio < 1e-9 and g.gated == g.fine.ratio < 1e-5
    assert g.d2_max == g.fine.d2_max == pytest.approx(6 * D * 79 * K + Q * (20 * (79 * K)**3 + 10 * 79 * K**3),
                                                      rel=1e-6)
    assert gummel_steps_failures(g) == []


def test_two_steps_smooth_current_read_like_the_tables():
    """G a tanh(vx/a), a = 2 mV: 3.75 % at h = 0.25 mV, 0.50 % at h/2, converging: the coarse reading
    alone fails, the figure passes."""
    a = 2e-3
    g = gummel_two_steps(VX2, G * a * np.tanh(VX2 / a))
    assert 0.035 < g.coarse.ratio < 0.040 and 0.0045 < g.fine.ratio < 0.0055
    assert 7.0 < g.coarse.d2_plus / g.fine.d2_plus < 8.0  # h**3, with (h/a)**5 terms left
    assert g.ratio < 5e-4
    assert gummel_failures(g.coarse.ratio) and gummel_steps_failures(g) == []


@pytest.mark.parametrize("vx, current", [
    (VX2, G * 1.5e-3 * np.tanh(VX2 / 1.5e-3)),  # 8.3 % at h, 1.16 % at h/2, extrapolates to 0.14 %
    (K * np.arange(-6, 7), G * K * np.arange(-6, 7) + Q * (K * np.arange(-6, 7))**5),  # 4.7 % at h/2, 0 converged
], ids=["tanh", "quintic"])
def test_two_steps_too_coarse_for_the_current_fails_as_not_converged(vx, current):
    """Smooth and odd, extrapolating inside the bar, but the h/2 reading is out: the verdict depends on
    the step, so the figure fails."""
    g = gummel_two_steps(vx, current)
    assert g.ratio < 0.5 * GUMMEL_LIMIT and g.fine.ratio > GUMMEL_LIMIT and g.gated == g.fine.ratio
    failures = gummel_steps_failures(g, label="nokit nfet")
    assert len(failures) == 1 and failures[0].startswith("nokit nfet: |d2Id/dVx2| at Vx = 0 is not converged")
    assert "at h = 0.25 mV" in failures[0] and "at h/2 = 0.125 mV" in failures[0]


@pytest.mark.parametrize("c", [0.02, -0.02])
def test_two_steps_kinked_current_fails_at_both_steps(c):
    g = gummel_two_steps(VX2, G * VX2 + c * VX2 * np.abs(VX2))
    for reading in (g.coarse, g.fine):  # a jump reads the same at every step
        assert reading.d2_plus == pytest.approx(2 * c, rel=1e-6)
        assert reading.d2_minus == pytest.approx(-2 * c, rel=1e-6)
        assert reading.ratio == pytest.approx(1.0, rel=1e-6)
        assert gummel_failures(reading.ratio)
    assert g.d2_plus == pytest.approx(2 * c, rel=1e-6) and g.d2_minus == pytest.approx(-2 * c, rel=1e-6)
    assert g.ratio == pytest.approx(1.0, rel=1e-6)
    failures = gummel_steps_failures(g, label="nokit nfet")
    assert len(failures) == 1
    assert failures[0].startswith("nokit nfet: |d2Id/dVx2| at Vx = 0 converges to 100 % of its maximum")


def kink_quintic_for_ratio(r, vx, q):
    """c giving a converged ratio r for i = G vx + q vx**5 + c vx|vx| (c, q > 0) on the grid vx (step K).

    The central d2 is q (20 x**3 + 10 x K**2) + 2c sign(x), largest at the last interior point xm;
    the extrapolated limits are exactly 2c and -2c, so r = 2c / (S + 2c), S = q (20 xm**3 + 10 xm K**2).
    """
    xm = vx[-2]
    s = q * (20 * xm**3 + 10 * xm * K**2)
    return r * s / (2 * (1 - r))


@pytest.mark.parametrize("grid", ["bench", "short"])
@pytest.mark.parametrize("r, fails", [(0.011, True), (0.009, False)])
def test_two_steps_gate_just_past_and_just_inside_on_the_converged_value(grid, r, fails):
    """A kink of 1.1 % (0.9 %) under a quintic: the readings are off by -120 q step**3, the converged value
    is the kink's. On the short window that error is large: the h/2 reading alone would pass the 1.1 %
    kink and the h reading alone would fail the 0.9 % one."""
    vx, q = (VX2, Q) if grid == "bench" else (SHORT, 1e4)
    c = kink_quintic_for_ratio(r, vx, q)
    g = gummel_two_steps(vx, G * vx + q * vx**5 + c * vx * np.abs(vx))
    assert g.ratio == pytest.approx(r, rel=1e-6)  # checks the formula above numerically
    assert g.d2_plus == pytest.approx(2 * c, rel=1e-6) and g.d2_minus == pytest.approx(-2 * c, rel=1e-6)
    assert g.fine.d2_plus == pytest.approx(2 * c - 120 * q * K**3, rel=1e-6)
    assert g.coarse.d2_plus == pytest.approx(2 * c - 120 * q * H**3, rel=1e-6)
    failures = gummel_steps_failures(g)
    assert len(failures) == int(fails) and (g.gated > GUMMEL_LIMIT) == fails
    if fails:
        assert failures[0].startswith("|d2Id/dVx2| at Vx = 0 converges to 1.1 % of its maximum")
    if grid == "short":
        assert g.fine.ratio < GUMMEL_LIMIT < g.coarse.ratio


@pytest.mark.parametrize("vx, match", [
    (K * np.arange(-5, 6), "at least 13"),
    (K * np.arange(-6, 8), "symmetric"),
])
def test_two_steps_bad_grid_raises(vx, match):
    with pytest.raises(BenchwireError, match=match):
        gummel_two_steps(vx, vx)


def test_one_sided_formula_is_exact_for_quadratic_sides():
    plus, minus = one_sided_second_derivatives(VX, np.where(VX > 0, 3.0 * VX**2, -1.5 * VX**2))
    assert plus == pytest.approx(6.0, rel=1e-9) and minus == pytest.approx(-3.0, rel=1e-9)


def test_gates_fail_on_non_finite_values():
    assert len(slope_failures([1.0, np.nan, 3.0])) == 1
    assert len(gummel_failures(float("nan"))) == 1


@pytest.mark.parametrize("vx, i, match", [
    (VX * (1 + 0.01 * (VX > 0)), VX, "uniform"),
    (VX + H / 2, VX, "no point at 0"),
    (H * np.arange(-40, 45), H * np.arange(-40, 45), "symmetric"),
    (H * np.arange(-2, 3), H * np.arange(-2, 3), "at least 7"),
    (VX, VX[:-1], "shape"),
    (VX, np.where(VX == 0, np.nan, VX), "non-finite"),
])
def test_gummel_bad_grid_raises(vx, i, match):
    with pytest.raises(BenchwireError, match=match):
        gummel_ratio(vx, i)


def test_bad_harmonic_and_fit_input_raises():
    with pytest.raises(BenchwireError, match="at least 8"):
        harmonics_fft(np.ones(7), 3)
    with pytest.raises(BenchwireError, match="distinct phases"):
        harmonics_lsq(np.tile(THETA[:20], 3), np.ones(60), 3, fit_order=12)
    with pytest.raises(BenchwireError, match="shape"):
        harmonics_lsq(THETA, np.ones(N - 1))
    with pytest.raises(BenchwireError, match="fit_order"):
        harmonics_lsq(THETA, np.ones(N), 5, fit_order=3)
    with pytest.raises(BenchwireError, match=r"y\[2\] = 0"):
        loglog_slope([1, 2, 3], [1, 2, 0])
    with pytest.raises(BenchwireError, match="y > 0"):
        loglog_slope([1, 2, 3], [1, -2, 3])
    with pytest.raises(BenchwireError, match="at least 3 points"):
        loglog_slope([1, 2], [1, 2])
    with pytest.raises(BenchwireError, match="H2: log-log fit needs y > 0"):
        harmonic_slopes([1, 2, 3], [[1, 1], [2, 0], [3, 3]])
    with pytest.raises(BenchwireError, match="shape"):
        harmonic_slopes([1, 2, 3], np.ones((4, 3)))
    with pytest.raises(BenchwireError, match="2 slopes for 3"):
        slope_failures([1.0, 2.0])


def test_plots_write_png_and_leave_no_temporary(tmp_path):
    mags = np.array([harmonics_fft(i) for i in synthetic((1.0, 2.0, 3.0))])
    kinked = np.array([harmonics_fft(i) for i in driven(lambda v: 1e-3 * v + 2e-4 * v**2 + 5e-5 * v * np.abs(v))])
    series = [(name, m, harmonic_slopes(AMPS, m)) for name, m in (("smooth", mags), ("kinked", kinked))]
    h = plot_harmonics(tmp_path / "harmonics.png", AMPS, series, "nokit nfet: harmonics")
    c = 0.02
    i_kink, i_smooth = G * VX + c * VX * np.abs(VX), G * VX + D * VX**3
    series = [GummelSeries("kinked", *second_derivative(VX, i_kink), *one_sided_second_derivatives(VX, i_kink)),
              ("smooth", *second_derivative(VX, i_smooth))]
    g = plot_gummel(tmp_path / "gummel.png", series, "nokit nfet: Gummel")
    assert (h, g) == (tmp_path / "harmonics.png", tmp_path / "gummel.png")
    for p in (h, g):
        data = p.read_bytes()
        assert len(data) > 1000 and data.startswith(b"\x89PNG")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["gummel.png", "harmonics.png"]


def test_plot_rejects_non_positive_magnitudes(tmp_path):
    with pytest.raises(BenchwireError, match="non-positive"):
        plot_harmonics(tmp_path / "bad.png", AMPS, [("x", np.zeros((8, 3)), np.ones(3))], "bad")
    assert list(tmp_path.iterdir()) == []


def _digest(path) -> str:
    from benchwire.fsutil import PNG_VALUES_KEY, png_text

    return png_text(path.read_bytes())[PNG_VALUES_KEY]


def test_plot_digests_cover_what_is_shown_at_the_plotted_precision(tmp_path):
    """Noise in the last digits (1e-9 relative) keeps each plot's values digest; a change the plot
    shows (1 % of one curve) changes it; a one-sided limit at noise level is labelled as a bound."""
    from benchwire.symmetry.plots import D2_NOISE, d2_label

    mags = np.array([harmonics_fft(i) for i in synthetic((1.0, 2.0, 3.0))])
    digests = []
    for k, m in enumerate((mags, mags * (1 + 1e-9), mags * np.array([1.0, 1.0, 1.01]))):
        path = plot_harmonics(tmp_path / f"h{k}.png", AMPS, [("table", m, harmonic_slopes(AMPS, m))], "t")
        digests.append(_digest(path))
    assert digests[0] == digests[1] != digests[2]
    # coefficients whose d2 values fall on no half step of the digest's grid (a value exactly on one
    # flips with any noise: a chance of about noise / step for a measured value)
    i_kink, i_smooth = G * VX + 0.0213 * VX * np.abs(VX), G * VX + 0.0517 * VX**3
    digests = []
    for k, noise in enumerate((0.0, 1e-9, 0.0)):
        smooth = i_smooth * (1 + noise * np.cos(VX / H))
        kink = i_kink * (1.01 if k == 2 else 1.0)
        series = [GummelSeries("kit", *second_derivative(VX, kink), *one_sided_second_derivatives(VX, kink)),
                  GummelSeries("table", *second_derivative(VX, smooth), *one_sided_second_derivatives(VX, smooth))]
        digests.append(_digest(plot_gummel(tmp_path / f"g{k}.png", series, "t")))
    assert digests[0] == digests[1] != digests[2]
    top = 2.0
    assert d2_label("table", "0+", 0.999 * D2_NOISE * top, top) == "table |d2(0+)| < 0.1 % of its max"
    assert d2_label("table", "0-", -0.999 * D2_NOISE * top, top) == "table |d2(0-)| < 0.1 % of its max"
    assert d2_label("kit", "0+", -1.001 * D2_NOISE * top, top) == "kit d2(0+) = -0.002 S/V"
