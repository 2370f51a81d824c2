"""The device tables and the symmetry bench on the real kit FETs in ngspice: acceptance, the kit's
kink, the planted mirror fault (a table the test builds, tests/fault_tables.py), the independent
checks, held-out accuracy and the two stages."""
import dataclasses
import json
import re

import numpy as np
import pytest

from benchwire.cli import main
from benchwire.devices import accuracy
from benchwire.devices.build import BENCH_DEVICES, BENCH_L, BENCH_W, table_for
from benchwire.devices.sweep import DeviceSpec, run_sweep
from benchwire.symmetry import bench, measure
from benchwire.symmetry.stage import VG, bench_spec, gate_failures, one_sided_by_fit, tsv_rows

from conftest import make_scratch
from fault_tables import build_mirrored, uncaught

pytestmark = pytest.mark.slow

NFET, PFET, HVT = (DeviceSpec(d, BENCH_W, BENCH_L) for d in BENCH_DEVICES)


@pytest.fixture(scope="session")
def benches(kit):
    """Both benches on the three bench devices at the stated bias (and their gate-bias scan)."""
    return {sb.spec: sb for sb in (bench_spec((kit, s, "bench")) for s in (NFET, PFET, HVT))}


def _at(sb, model):
    return getattr(sb, model)[sb.spec.polarity * VG]


@pytest.fixture(scope="session")
def mirrored(kit):
    """The planted fault on each bench device: its forward sweep mirrored without symmetry (built here
    from the cached sweep, not by benchwire), both benches run on it at the stated bias:
    spec -> (bench.Result, the Gummel sweep's currents)."""
    out = {}
    for spec in (NFET, PFET, HVT):
        fault = build_mirrored(run_sweep(kit, spec))
        vg0 = spec.polarity * VG
        (h,), (g,) = bench.model_harmonic_currents(fault, (vg0,)), bench.model_gummel_currents(fault, (vg0,))
        out[spec] = (bench.analyse(h, g), g)
    return out


@pytest.mark.parametrize("spec", [NFET, PFET, HVT], ids=lambda s: s.short)
def test_tables_meet_the_users_acceptance_at_the_stated_bias(benches, spec):
    r = _at(benches[spec], "table")
    assert measure.slope_failures(r.slopes) == []
    assert measure.gummel_steps_failures(r.gummel) == []
    # Not just inside the bars: the third harmonic is cubic and the table has no kink at all.
    assert abs(r.slopes[2] - 3.0) < 0.1
    assert r.gummel.ratio < 1e-3 and r.gummel.fine.ratio < 1e-3


@pytest.mark.parametrize("spec", [NFET, PFET, HVT], ids=lambda s: s.short)
def test_the_bench_sees_the_kits_bsim4_kink(benches, spec):
    """The paper's BSIM4 result on the kit: third-harmonic slope near 2, d2Id/dVx2 jumps at Vx = 0."""
    r = _at(benches[spec], "kit")
    assert abs(r.slopes[2] - 2.0) < 0.25
    assert r.gummel.ratio > 0.5
    # A jump reads the same at both steps (within 1 % of each other), unlike a smooth current's h**3 error.
    assert abs(r.gummel.coarse.d2_plus / r.gummel.fine.d2_plus - 1) < 0.01
    # The jump is odd: the two one-sided limits have opposite signs and equal size.
    assert r.gummel.d2_plus * r.gummel.d2_minus < 0
    assert abs(r.gummel.d2_plus + r.gummel.d2_minus) < 0.01 * abs(r.gummel.d2_plus)


@pytest.mark.parametrize("spec", [NFET, PFET, HVT], ids=lambda s: s.short)
def test_table_gummel_readings_converge_as_h_cubed(benches, spec):
    """Wherever a table's reading at h stands above rounding (0.1 %: near threshold, |Vgs| 1.2 V), it
    falls about 8-fold at h/2 (smooth: h**3) and the extrapolation removes most of what is left."""
    sb = benches[spec]
    for vg, r in sb.table.items():
        g = r.gummel
        if g.coarse.ratio < 1e-3:
            continue
        for c, f in ((g.coarse.d2_plus, g.fine.d2_plus), (g.coarse.d2_minus, g.fine.d2_minus)):
            assert 6.0 < c / f < 10.0, f"{vg} V: readings {c:.4g}, {f:.4g} S/V"
        assert g.ratio < 0.1 * g.fine.ratio and g.gated == g.fine.ratio
        assert measure.gummel_steps_failures(g) == []


@pytest.mark.parametrize("spec", [NFET, PFET, HVT], ids=lambda s: s.short)
def test_planted_mirror_fault_is_caught_by_both_benches(mirrored, benches, spec):
    """The forward sweep mirrored without symmetry: H3 slope drops towards 2 (bar 3 +- 0.15), the
    Gummel ratio rises to about 100 % (bar 1 %) at both steps and converged. Measured (nfet_01v8,
    pfet_01v8, pfet_01v8_hvt): H3 2.096, 1.908, 2.100; converged Gummel 99.9997, 99.9966, 99.9697 %."""
    f, current = mirrored[spec]
    h3 = [x for x in measure.slope_failures(f.slopes) if "H3" in x]
    assert h3, f"fault H3 slope {f.slopes[2]:.3f} inside the bar"
    assert abs(f.slopes[2] - 2.0) < 0.3
    assert measure.gummel_failures(f.gummel.ratio)
    assert measure.gummel_failures(f.gummel.coarse.ratio) and measure.gummel_failures(f.gummel.fine.ratio)
    assert f.gummel.ratio > 0.5
    assert uncaught(spec.name, f) == []
    # The table of the same sweep passes both: the fault, not the device, is caught.
    assert gate_failures([benches[spec]]) == []
    # Second computation: one-sided polynomial fits of the fault's Gummel current agree.
    fp, fm = one_sided_by_fit(bench.vx_grid(), current)
    assert max(abs(fp), abs(fm)) / f.gummel.d2_max == pytest.approx(f.gummel.ratio, rel=0.2)
    assert f.lsq_error <= 1e-6


def test_a_fault_with_the_tables_figures_is_not_caught(benches):
    """The catch itself: a 'fault' with the table's figures is reported as slipping through both benches."""
    sb = benches[NFET]
    assert len(uncaught(sb.spec.name, _at(sb, "table"))) == 2


@pytest.mark.parametrize("spec", [NFET, PFET, HVT], ids=lambda s: s.short)
def test_independent_checks_agree(benches, spec):
    sb = benches[spec]
    assert sb.failed_checks == []
    # FFT/LSQ, quasi-static/transient, Gummel sweep/operating points, table by polynomial fits.
    assert len(sb.checks) == 4
    assert not any("fault" in c for c in sb.checks)


def test_tsv_has_the_stated_rows_first(benches):
    rows = tsv_rows([benches[s] for s in (NFET, PFET, HVT)])
    assert rows[0] == ("device\tmodel\tvg_v\tl_um\tw_um\th1\th2\th3\tgummel_h_mv\tgummel_h_pct\tgummel_h2_pct"
                       "\tgummel_conv_pct\tparams")
    head = [r.split("\t")[:3] for r in rows[1:7]]
    assert [h[:2] for h in head] == [[d, m] for d in ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
                                     for m in ("kit", "table")]
    assert {r.split("\t")[1] for r in rows[1:]} == {"kit", "table"}
    assert {h[2] for h in head} == {"+1.80", "-1.80"}


@pytest.fixture(scope="session")
def nfet_table(kit):
    return table_for(kit, NFET)


@pytest.fixture(scope="session")
def pfet_table(kit):
    return table_for(kit, PFET)


@pytest.mark.parametrize("which", ["nfet_table", "pfet_table"])
def test_table_current_meets_its_bars_at_held_out_points(kit, which, request):
    acc = accuracy.check_table(kit, request.getfixturevalue(which))
    assert acc.failures() == []
    assert all(s.n >= 5 for s in acc.stats)


def test_pfet_signs_against_direct_ngspice(kit, pfet_table):
    """Kit coordinates, bulk and source at 0 V, gate at -1.8 V: current flows out of the drain."""
    vd = np.array([-0.1, -0.9, -1.5])
    tab = pfet_table.drain_current(vd, -1.8, 0.0, 0.0)
    # The points deck takes n-type coordinates (times the polarity) and returns n-type currents.
    ref = PFET.polarity * accuracy.kit_currents(kit, PFET, np.full(3, 1.8), np.zeros(3), -vd)
    assert np.all(tab < 0) and np.all(ref < 0)
    assert np.max(np.abs(tab / ref - 1)) < 0.02


def test_planted_polarity_fault_is_caught_at_held_out_points(kit, pfet_table):
    """A pfet table handed out as an nfet's fails its held-out check on every gated region."""
    wrong = dataclasses.replace(pfet_table, spec=DeviceSpec("sky130_fd_pr__nfet_01v8", PFET.w, PFET.l))
    acc = accuracy.check_table(kit, wrong)
    assert any("above, |Vds| >= 0.1 V" in f for f in acc.failures())


def test_devices_and_symmetry_stages_write_their_reports(root, tmp_path, capsys):
    scratch = make_scratch(tmp_path / "co", root)
    assert main(["devices", "--root", str(scratch)]) == 0
    assert main(["symmetry", "--root", str(scratch)]) == 0
    out = capsys.readouterr().out
    assert "symmetry: FAIL" not in out
    md = (scratch / "reports" / "devices.md").read_text()
    assert "| nfet_01v8 | 0.65 | 0.15 | 0.3/0.3 | 0.2692/0.2692 | cell |" in md and "FAIL" not in md
    assert "| nfet_01v8 | 1.00 | 0.15 | - | - | bench |" in md               # the bench at the defaults
    assert not re.search(r"\bfault", md, re.I)          # the product builds no fault, reports none
    tsv = (scratch / "reports" / "symmetry.tsv").read_text().splitlines()
    assert tsv[0].split("\t") == ["device", "model", "vg_v", "l_um", "w_um", "h1", "h2", "h3", "gummel_h_mv",
                                  "gummel_h_pct", "gummel_h2_pct", "gummel_conv_pct", "params"]
    rows = [r.split("\t") for r in tsv[1:]]
    assert {r[1] for r in rows} == {"kit", "table"}
    assert not re.search(r"\bfault|mirrored", (scratch / "reports" / "symmetry.md").read_text(), re.I)
    table_rows = [r for r in rows if r[1] == "table" and r[2] in ("+1.80", "-1.80") and r[3] == "0.15"]
    assert len(table_rows) >= 3
    for r in table_rows:
        assert measure.slope_failures([float(x) for x in r[5:8]]) == []
        assert float(r[8]) == 0.25
        # a figure at noise level is written as the bound "<0.2"
        assert all(float(x.lstrip("<")) <= 100 * measure.GUMMEL_LIMIT for x in r[10:12])
    for png in ("symmetry_harmonics_nfet_01v8.png", "symmetry_gummel_pfet_01v8.png"):
        assert (scratch / "reports" / png).read_bytes()[:4] == b"\x89PNG"
    ledgers = [json.loads(p.read_text())["stages"] for p in (scratch / "runs" / "sky130A").glob("*/ledger.json")]
    assert sorted((k, v["status"]) for led in ledgers for k, v in led.items()) == [("devices", 0), ("symmetry", 0)]
