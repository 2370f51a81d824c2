"""The symmetry stage's own gate and second computations, and the planted fault's catch, on synthetic
bench results (no ngspice)."""
import re

import numpy as np
import pytest

from benchwire.devices.sweep import DeviceSpec
from benchwire.symmetry import bench, measure
from benchwire.symmetry.stage import (GUMMEL_NOISE, SCAN_VG, VG, SpecBench, _reading_ratio, format_report,
                                     gate_failures, gummel_text, one_sided_by_fit, op_one_sided, tsv_rows)
from fault_tables import uncaught

SPEC = DeviceSpec("sky130_fd_pr__nfet_01v8", 1e-6, 0.15e-6)


def _steps(ratio, fine=None, coarse=None):
    """A two-step Gummel figure converging to ``ratio``, reading ``fine`` at h/2 and ``coarse`` at h
    (by default the converged value at both, as a kink reads)."""
    fine = ratio if fine is None else fine
    coarse = fine if coarse is None else coarse
    one = [measure.Gummel(ratio=x, d2_plus=x, d2_minus=-x, d2_max=1.0) for x in (coarse, fine)]
    return measure.GummelSteps(h=bench.GUMMEL_STEPS[0], coarse=one[0], fine=one[1], d2_plus=ratio,
                               d2_minus=-ratio, d2_max=1.0, ratio=ratio, gated=max(ratio, fine))


def _result(slopes, ratio, fine=None, coarse=None):
    return bench.Result(slopes=np.asarray(slopes, float), magnitudes=np.ones((8, 3)), lsq_error=0.0,
                        gummel=_steps(ratio, fine, coarse), vx=np.zeros(1), d2=np.zeros(1))


def _bench(table):
    sb = SpecBench(SPEC, "bench", (VG,))
    sb.table[VG] = table
    return sb


@pytest.mark.parametrize("k", [0, 1, 2])
@pytest.mark.parametrize("offset, fails", [(0.16, True), (-0.16, True), (0.14, False), (-0.14, False)])
def test_table_slope_just_past_each_side_of_each_harmonic(k, offset, fails):
    slopes = list(measure.EXPECTED_SLOPES)
    slopes[k] += offset
    bad = gate_failures([_bench(_result(slopes, 0.0))])
    assert bool(bad) == fails


@pytest.mark.parametrize("ratio, fails", [(0.011, True), (0.009, False)])
def test_table_gummel_just_past(ratio, fails):
    bad = gate_failures([_bench(_result((1.0, 2.0, 3.0), ratio))])
    assert bool(bad) == fails


@pytest.mark.parametrize("ratio, fine, coarse, fails", [
    (0.0002, 0.005, 0.04, False),   # converging as h**3: the coarse reading alone is out, the figure passes
    (0.011, 0.009, 0.005, True),    # both readings inside, the converged value out: a kink under the error
    (0.009, 0.011, 0.05, True),     # converged inside, the h/2 reading out: not converged at these steps
    (0.009, 0.009, 0.011, False),   # only the coarse reading out
])
def test_table_gummel_gate_reads_the_converged_value_and_the_fine_reading(ratio, fine, coarse, fails):
    bad = gate_failures([_bench(_result((1.0, 2.0, 3.0), ratio, fine, coarse))])
    assert len(bad) == int(fails)
    if fails:
        assert ("not converged" in bad[0]) == (ratio <= measure.GUMMEL_LIMIT)
        assert "at h = 0.25 mV" in bad[0] and "at h/2 = 0.125 mV" in bad[0]


@pytest.mark.parametrize("h3, ratio, fine, n_missed", [(2.84, 0.011, None, 0), (2.86, 0.011, None, 1),
                                                       (2.84, 0.009, None, 1), (3.0, 0.0, None, 2),
                                                       (2.84, 0.009, 0.02, 1)])
def test_fault_must_fail_both_benches(h3, ratio, fine, n_missed):
    """The planted fault (tests/fault_tables.py) counts as caught only when its H3 slope and its
    converged Gummel ratio are both out (a reading out at h/2 alone, converging inside, does not
    catch it); H3 just past the bar's lower side (2.84) is out, just inside (2.86) is not."""
    assert len(uncaught(SPEC.name, _result((1.0, 2.0, h3), ratio, fine))) == n_missed


def test_scan_rows_are_not_gated():
    sb = _bench(_result((1.0, 2.0, 2.0), 0.5))
    sb.role = "scan"
    assert gate_failures([sb]) == []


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


def test_operating_point_limits_at_both_steps():
    """The kit check's second computation: one-sided limits at h and h/2 from the 13 operating points."""
    g, c, d, q = 1e-3, 2e-3, 5e-2, 1e4
    vx = bench.VX_STEP * np.asarray(bench.OP_STEPS, float)
    (cp, cm), (fp, fm) = op_one_sided(g * vx + c * vx * np.abs(vx) + d * vx**3 + q * vx**5)
    h, k = bench.GUMMEL_STEPS
    assert (h, k) == (pytest.approx(0.25e-3, rel=1e-12), pytest.approx(0.125e-3, rel=1e-12))
    assert cp == pytest.approx(2 * c - 120 * q * h**3, rel=1e-6) and cm == pytest.approx(-cp, rel=1e-6)
    assert fp == pytest.approx(2 * c - 120 * q * k**3, rel=1e-6) and fm == pytest.approx(-fp, rel=1e-6)


def test_report_states_both_steps_and_the_scan_summary():
    """reports/symmetry.md and .tsv carry the readings at h and h/2 and the converged value; the scan
    summary states per length where the tables pass and what misses, with the measured numbers."""
    vgs = tuple(SCAN_VG)
    sb = SpecBench(SPEC, "bench", vgs)
    for v in vgs:
        sb.kit[v] = _result((0.9, 2.0, 2.1), 1.0)
        sb.table[v] = _result((1.0, 2.0, 3.0), 0.0002, 0.005, 0.04)
    sb.table[1.2] = _result((1.0, 1.8, 2.73), 0.0002, 0.005, 0.04)
    sb.table[1.8] = _result((1.0, 2.0, 3.0), 0.009, 0.011, 0.05)
    bad = gate_failures([sb])
    md = format_report([sb], bad, "stamp", [])
    assert "| Gummel % at h = 0.25 mV | at h/2 = 0.125 mV | reading ratio | Gummel % converged |" in md
    assert "| nfet_01v8 | table | 1.00 | - | - | 1.000 | 2.000 | 3.000 | 5.0 | 1.1 | 4.5 | 0.9 | FAIL |" in md
    assert not re.search(r"\bfault|mirrored", md, re.I)     # the stage builds no fault and reports none
    # Readings at rounding level: their ratio is not shown.
    assert _reading_ratio(_steps(1e-9, 2e-9, 1e-9)) == "noise" and _reading_ratio(_steps(0.0, 1e-3, 8e-3)) == "8.0"
    assert _reading_ratio(_steps(0.0, 2e-4, 0.999 * GUMMEL_NOISE)) == "noise"
    assert "| nfet_01v8 | 0.15 | 1.5 to 1.7, 1.9 | 1.2 V: H2 1.800 (kit 2.00), H3 2.730 (kit 2.10); " \
           "1.8 V: Gummel 0.9 % converged, 1.1 % at h/2 |" in md
    rows = [r.split("\t") for r in tsv_rows([sb])]
    assert rows[0][-5:] == ["gummel_h_mv", "gummel_h_pct", "gummel_h2_pct", "gummel_conv_pct", "params"]
    assert rows[2][:2] == ["nfet_01v8", "table"] and rows[2][-5:] == ["0.25", "5.0", "1.1", "0.9", "default"]


def test_gummel_figures_at_noise_level_are_written_as_a_bound_and_gated_at_full_precision():
    """A figure below GUMMEL_NOISE is '< 0.2' whatever its noise digits, so two runs whose tables differ
    only there write the same report; the gate still reads the full value."""
    assert gummel_text(0.00057) == gummel_text(0.00085) == gummel_text(0.999 * GUMMEL_NOISE) == "< 0.2"
    assert gummel_text(GUMMEL_NOISE) == "0.2" and gummel_text(0.002848) == "0.3" and gummel_text(1.0) == "100.0"
    assert gummel_text(0.0005, "<") == "<0.2"

    def report(noise):
        sb = SpecBench(SPEC, "bench", (VG,))
        sb.kit[VG] = _result((0.9, 2.0, 2.1), 1.0, 1.0, 1.0)
        sb.table[VG] = _result((1.0, 2.0, 3.0), noise, 2 * noise, 0.4 * noise)
        sb.checks = []
        bad = gate_failures([sb])
        return format_report([sb], bad, "stamp", []), tsv_rows([sb]), bad

    a, b = report(0.00057), report(0.00085)
    assert a == b and a[2] == [] and "| < 0.2 | < 0.2 | noise | < 0.2 | pass |" in a[0]
    over = report(0.0061)
    assert over[2] and "| 0.2 | 1.2 | 0.2 | 0.6 | FAIL |" in over[0]
