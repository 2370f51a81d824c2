"""The symmetry stage's own gate and second computations, on synthetic bench results (no ngspice)."""
import numpy as np
import pytest

from benchwire.devices.sweep import DeviceSpec
from benchwire.symmetry import bench, measure
from benchwire.symmetry.stage import VG, SpecBench, gate_failures, one_sided_by_fit

SPEC = DeviceSpec("sky130_fd_pr__nfet_01v8", 1e-6, 0.15e-6)


def _result(slopes, ratio):
    g = measure.Gummel(ratio=ratio, d2_plus=ratio, d2_minus=-ratio, d2_max=1.0)
    return bench.Result(slopes=np.asarray(slopes, float), magnitudes=np.ones((8, 3)), lsq_error=0.0,
                        gummel=g, vx=np.zeros(1), d2=np.zeros(1))


def _bench(table, fault):
    sb = SpecBench(SPEC, "bench", (VG,))
    sb.table[VG] = table
    sb.fault[VG] = fault
    return sb


KINKED = _result((0.9, 2.0, 2.1), 1.0)


@pytest.mark.parametrize("k", [0, 1, 2])
@pytest.mark.parametrize("offset, fails", [(0.16, True), (-0.16, True), (0.14, False), (-0.14, False)])
def test_table_slope_just_past_each_side_of_each_harmonic(k, offset, fails):
    slopes = list(measure.EXPECTED_SLOPES)
    slopes[k] += offset
    bad, missed = gate_failures([_bench(_result(slopes, 0.0), KINKED)])
    assert bool(bad) == fails and missed == []


@pytest.mark.parametrize("ratio, fails", [(0.011, True), (0.009, False)])
def test_table_gummel_just_past(ratio, fails):
    bad, _ = gate_failures([_bench(_result((1.0, 2.0, 3.0), ratio), KINKED)])
    assert bool(bad) == fails


@pytest.mark.parametrize("h3, ratio, n_missed", [(2.84, 0.011, 0), (2.86, 0.011, 1), (2.84, 0.009, 1),
                                                 (3.0, 0.0, 2)])
def test_fault_must_fail_both_benches(h3, ratio, n_missed):
    """The planted fault counts as caught only when its H3 slope and its Gummel ratio are both out."""
    _, missed = gate_failures([_bench(_result((1.0, 2.0, 3.0), 0.0), _result((1.0, 2.0, h3), ratio))])
    assert len(missed) == n_missed


def test_scan_rows_are_not_gated():
    sb = _bench(_result((1.0, 2.0, 2.0), 0.5), _result((1.0, 2.0, 3.0), 0.0))
    sb.role = "scan"
    assert gate_failures([sb]) == ([], [])


def test_one_sided_fit_sees_a_kink_and_its_sign():
    vx = bench.vx_grid()
    g, c, d = 1e-3, 2e-3, 5e-2
    kinked = g * vx + c * vx * np.abs(vx) + d * vx ** 3
    plus, minus = one_sided_by_fit(vx, kinked)
    assert plus == pytest.approx(2 * c, rel=1e-6) and minus == pytest.approx(-2 * c, rel=1e-6)
    smooth = g * vx + d * vx ** 3
    plus, minus = one_sided_by_fit(vx, smooth)
    assert abs(plus) < 1e-9 and abs(minus) < 1e-9
    # A doubled kink doubles the one-sided limits: the check would catch a factor of 2.
    assert one_sided_by_fit(vx, g * vx + 2 * c * vx * np.abs(vx))[0] == pytest.approx(4 * c, rel=1e-6)
