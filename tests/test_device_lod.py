"""The cells' instance parameters in the device tables, on the real ngspice and kit.

* ``sa``/``sb`` are keyed as the sorted pair: an operating point with the pair swapped gives the
  same currents to the printed digits (BSIM4's stress term is symmetric in SA and SB), while
  swapping ``nrd``/``nrs`` does not.
* A spec's parameters reach the sweep deck and move the tabulated on-current by the amount an
  independent operating point measures (bw_inv_1: pfet_01v8_hvt +11.69 %, nfet_01v8 -6.42 %).
* bw_buf_1's asymmetric devices (nrd != nrs) take a table per direction: each direction's
  on-current within 1 % of the kit's; the symmetric table of the drawn set alone is off by the
  measured asymmetry in the other direction, and misses the whole-box bars that the direction
  tables meet.
"""
from __future__ import annotations

import numpy as np
import pytest

from benchwire.devices import accuracy
from benchwire.devices.build import cell_specs, symmetric_table, table_for
from benchwire.devices.directed import DirectedTable
from benchwire.devices.spec import DeviceSpec
from benchwire.devices.sweep import device_temperature, model_line, render_sweep
from benchwire.spice.runner import run_deck

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
#: bw_inv_1's on-current change (%) from its layout parameters, measured with ngspice 45 (tt, 25 C)
#: on operating points (tests/test_lod_spice.py), and the tolerance (percentage points).
INV_1 = {NFET: -6.42, PFET: +11.69}
BAR_PP = 1.0
#: bw_buf_1's devices, by their drawn nrd (squares): the on-current with drain and source exchanged
#: relative to as drawn (%), measured with ngspice 45 (tt, 25 C) on operating points.
BUF_1 = {0.2231: +8.19, 0.6905: -4.86, 0.5077: -7.45, 0.145: +8.75}
#: On-state bias in n-type coordinates (vg, vs, vd), forward and with drain and source exchanged.
ON, ON_REVERSED = (1.8, 0.0, 1.8), (1.8, 1.8, 0.0)


def _cell(kit, root, **match) -> list[DeviceSpec]:
    return [s for s in cell_specs(kit, root) if all(getattr(s, k) == v for k, v in match.items())]


def _kit(kit, spec: DeviceSpec, *points, patch=None) -> np.ndarray:
    """The kit's drain current (A, n-type) at ``points`` (vg, vs, vd) from the check's operating-point
    deck of ``spec``; ``patch`` edits a copy of the deck text first."""
    vg, vs, vd = (np.array(x, float) for x in zip(*points))
    line, desc = model_line(kit, spec)
    text = accuracy.render_points(spec, line, desc, device_temperature(kit), vg, vs, vd)
    if patch is not None:
        new = patch(text)
        assert new != text
        text = new
    res = run_deck(text, f"lod points {spec.name}")
    return spec.polarity * np.array([res.measures[f"id_{k}"] for k in range(len(vg))])


@pytest.fixture(scope="module")
def buf_specs(kit, root):
    """bw_buf_1's four asymmetric specs, by drawn nrd (the other cells' are in the library's set too)."""
    from benchwire.devices.spec import netlist_specs
    from benchwire.spice.models import model_scale

    path = root / "cells" / "sky130A" / "bw_buf_1" / "bw_buf_1.rc.spice"
    mine = netlist_specs(path.read_text(), str(path), model_scale(kit.model_dir / "models_global.spice"))
    specs = {s.nrd: s for s in mine if not s.symmetric}
    assert set(specs) == set(BUF_1) and set(specs.values()) <= set(cell_specs(kit, root))
    return specs


def test_sa_sb_swapped_changes_nothing_nrd_nrs_swapped_does(kit, buf_specs):
    """bw_buf_1's nfet X0 (sa 0.8116 / sb 0.27 um as drawn, nrd 0.2231, nrs 0.6231), on, linear and
    reversed: the deck with sa and sb exchanged gives the same currents to the printed 12 digits;
    with nrd and nrs exchanged the on-current moves by the measured +8.19 %."""
    spec = buf_specs[0.2231]
    pts = (ON, (1.8, 0.0, 0.1), ON_REVERSED, (0.6, 0.2, 1.1))
    drawn = _kit(kit, spec, *pts)
    swapped = _kit(kit, spec, *pts, patch=lambda t: t.replace("sa=0.27 sb=0.8116", "sa=0.8116 sb=0.27"))
    assert np.array_equal(swapped, drawn)
    exchanged = _kit(kit, spec, *pts, patch=lambda t: t.replace("nrd=0.2231 nrs=0.6231", "nrd=0.6231 nrs=0.2231"))
    assert 100 * (exchanged[0] / drawn[0] - 1) == pytest.approx(BUF_1[0.2231], abs=0.3)
    # the reverse table's sweep (nrd and nrs exchanged, drain high) is the drawn device reversed
    # (measured: to 3.7e-5 of the current)
    assert -exchanged[2] == pytest.approx(drawn[0], rel=1e-4)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_parameters_reach_the_sweep_and_move_the_on_current(kit, root, device):
    """bw_inv_1's device (sa = sb = 0.30 um): its sweep's on-current against the same device's sweep at
    the subcircuit's defaults moves by the operating points' measured change (within 1 pp), and equals
    the kit's operating point with the parameters. Planted fault, a spec with sa/sb dropped (nrd/nrs
    kept): its sweep misses the bar (measured: nfet -1.32 %, pfet -1.60 %)."""
    w = 0.65e-6 if device == NFET else 1e-6
    (spec,) = _cell(kit, root, device=device, w=w, sa=0.3e-6)
    bare = DeviceSpec(device, spec.w, spec.l)
    line, desc = model_line(kit, spec)
    assert spec.param_text() in render_sweep(spec, line, desc, 25.0) and spec.param_text()
    tab, tab_bare = symmetric_table(kit, spec), symmetric_table(kit, bare)
    moved = 100 * (tab.i_on / tab_bare.i_on - 1)
    assert moved == pytest.approx(INV_1[device], abs=BAR_PP), moved
    assert tab.i_on == pytest.approx(_kit(kit, spec, ON)[0], rel=1e-4)
    no_stress = symmetric_table(kit, DeviceSpec(device, spec.w, spec.l, nrd=spec.nrd, nrs=spec.nrs))
    fault = 100 * (no_stress.i_on / tab_bare.i_on - 1)
    assert abs(fault - INV_1[device]) > BAR_PP, fault


def test_each_direction_of_an_asymmetric_device(kit, buf_specs):
    """Each of bw_buf_1's devices: the direction tables' on-current within 1 % of the kit's with the
    terminals as drawn and exchanged; the forward (drawn) table alone, mirrored, misses the exchanged
    one by the measured asymmetry (4.9 to 8.8 %)."""
    for nrd, spec in buf_specs.items():
        tab = table_for(kit, spec)
        assert isinstance(tab, DirectedTable)
        kit_i = _kit(kit, spec, ON, ON_REVERSED)
        got = tab.drain(*(np.array(x) for x in zip(ON, ON_REVERSED)))
        assert got == pytest.approx(kit_i, rel=0.01), spec.name
        assert 100 * (-kit_i[1] / kit_i[0] - 1) == pytest.approx(BUF_1[nrd], abs=0.3), spec.name
        mirrored = tab.forward.drain(*ON_REVERSED)[0]
        assert abs(mirrored / kit_i[1] - 1) > 0.04, spec.name


def test_source_current_of_a_symmetric_table_is_the_drain_current_exchanged(kit, root):
    (spec,) = _cell(kit, root, device=NFET, w=0.65e-6, sa=0.26e-6, symmetric=True)
    tab = table_for(kit, spec)
    rng = np.random.default_rng(5)
    vd, vg, vs = rng.uniform(-0.1, 1.9, size=(3, 200))
    assert np.array_equal(tab.source_current(vd, vg, vs, 0.0), tab.drain_current(vs, vg, vd, 0.0))


def test_symmetric_table_of_an_asymmetric_device_misses_the_bars(kit, buf_specs):
    """bw_buf_1's nfet X0 over the whole box against the kit device as drawn: the direction tables meet
    every bar (above threshold rms 0.54 %, p95 0.94 %); the drawn set's symmetric table alone (the
    form mirrored into the other direction) misses the above-threshold bars by a measured value
    (rms 3.43 %, p95 7.31 %; bars 2 % and 4 %)."""
    spec = buf_specs[0.2231]
    tab = table_for(kit, spec)
    good = accuracy.check_table(kit, tab)
    assert good.failures() == []
    bad = accuracy.check_table(kit, tab.forward)
    above = bad.scope(accuracy.REGIONS[0])
    assert above.failures() and np.isfinite(above.rms) and above.rms > 0.02 and above.p95 > 0.04
