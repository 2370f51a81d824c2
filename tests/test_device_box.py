"""The device tables over the whole box on the real kit: every table the cells use and the bench's,
every held-out point counted, the planted fault (a patched copy of the fit) caught on a named region,
the sweep temperature the kit header's, a poisoned cached sweep refused by name."""
from __future__ import annotations

import json
import re

import numpy as np
import pytest

from benchwire.devices import accuracy
from benchwire.devices.build import bench_specs, cell_specs, table_for
from benchwire.devices.sweep import DeviceSpec, device_temperature, run_sweep
from benchwire.errors import SpiceError
from benchwire.fsutil import sha256_of
from fault_tables import build_extrapolated

#: The planted fault (correction extrapolated below the floor) is caught on this cell table and scope:
#: the pfet_01v8_hvt of bw_nand2_1 and bw_nor2_1 (W 1 um, sa/sb 0.26/0.68 um, nrd = nrs = 0.135).
FAULT_TABLE = DeviceSpec("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 0.15e-6, 0.26e-6, 0.68e-6, 0.135, 0.135)


@pytest.fixture(scope="module")
def checked(kit, root):
    """(spec, role, Accuracy) of every table the cells use and of the bench's."""
    specs = [(s, "cell") for s in cell_specs(kit, root)]
    specs += [(s, "bench") for s in bench_specs() if s not in {c for c, _ in specs}]
    return [(s, role, accuracy.check_table(kit, table_for(kit, s))) for s, role in specs]


def test_every_table_meets_every_bar_at_every_point(checked):
    """The whole-box check on the real ngspice: 1700 points a table, every region within its bars
    (reports/devices.md); measured worst |error| 4.0 % of I_on (nfet W 1 um, above threshold)."""
    assert len(checked) == 41 and sum(role == "cell" for _, role, _ in checked) == 34
    fails = [f for _, _, acc in checked for f in acc.failures()]
    assert fails == []
    for _, _, acc in checked:
        assert [s.scope for s in acc.stats] == list(accuracy.SCOPES)
        assert all(s.n > 0 for s in acc.stats)                       # no region left out
        assert acc.scope(accuracy.ALL_SCOPE).n == len(accuracy.box_points())


def test_off_devices_look_off(checked):
    """A released driver (gate off, one diffusion at a rail) and every point below 1e-8 I_on: the table's
    current is within 1e-8 I_on of the kit's (measured at most 3.4e-10 I_on, except the pfet_01v8
    bench table's released driver at 9.3e-7 I_on, whose kit current there is itself above 1e-8 I_on)."""
    for spec, _, acc in checked:
        assert acc.scope(accuracy.REGIONS[3]).worst <= accuracy.DEEP_ABS
        driver = dict((name, a) for name, _, a, _ in acc.by_set)["released driver"]
        assert driver <= 1e-5, spec.name


def test_planted_fault_extrapolated_correction_is_caught_on_the_off_points(kit, root):
    """The old behaviour (correction extrapolated linearly below the sweep's floor), built from the
    cell table pfet_01v8_hvt W 1 um's own sweep (bw_nand2_1's and bw_nor2_1's instances) by a patched
    copy of the fit: caught by the off devices' bar (kit current < 1e-3 I_on, |error| <= 1e-3 I_on), by
    a measured value, not by an error; the held table passes the same scope. The product builds no such
    table. Measured: worst |error| on the off points 1.0e7 I_on (held: 9.1e-6 I_on); of the other
    symmetric pfet_01v8_hvt W 1 um cell tables, sa/sb 0.265/0.695 um 1.3e8 and 0.695/1.125 um 3.2e25
    I_on, while 0.265/1.555 and 0.30/0.30 um change nothing there, nor do the nfet cell tables."""
    assert FAULT_TABLE in cell_specs(kit, root)
    fault = accuracy.check_table(kit, build_extrapolated(run_sweep(kit, FAULT_TABLE)))
    good = accuracy.check_table(kit, table_for(kit, FAULT_TABLE))
    bad = fault.scope(accuracy.OFF_SCOPE)
    assert bad.failures() and np.isfinite(bad.worst) and bad.worst > 1.0
    assert good.scope(accuracy.OFF_SCOPE).failures() == []
    assert any(f.startswith(f"{FAULT_TABLE.name}: {accuracy.OFF_SCOPE}: worst") for f in fault.failures())


def test_sweeps_run_at_the_kit_header_temperature(kit):
    """The cells are characterised at the kit header's 25 C; the device and symmetry decks run there too."""
    from benchwire.devices.sweep import model_line, render_sweep
    from benchwire.symmetry.bench import _settings

    assert device_temperature(kit) == 25.0
    line, desc = model_line(kit, FAULT_TABLE)
    assert re.search(r"^\.temp 25$", render_sweep(FAULT_TABLE, line, desc, device_temperature(kit)), re.M)
    assert _settings(kit)["temp"] == "25"


def test_nan_in_a_cached_sweep_names_the_cached_deck(kit, tmp_path, monkeypatch):
    """A cached sweep whose waves hold a NaN in a conductance row (its digest made to match): an error
    naming the cached deck, the column and the row, never a bare numerical error."""
    monkeypatch.setenv("BENCHWIRE_CACHE", str(tmp_path / "cache"))
    spec = DeviceSpec("sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6)
    first = run_sweep(kit, spec)
    entries = list((tmp_path / "cache" / "ngspice").glob("*/*/result.json"))
    assert len(entries) == 1
    folder = entries[0].parent
    with np.load(folder / "waves.npz") as z:
        waves = {k: z[k].copy() for k in z.files}
    waves["i(ed)"][7] = np.nan
    np.savez(folder / "waves.npz", **waves)
    meta = json.loads(entries[0].read_text())
    meta["waves"]["sha256"] = sha256_of((folder / "waves.npz").read_bytes())
    entries[0].write_text(json.dumps(meta))
    with pytest.raises(SpiceError, match=re.escape(f"{folder / 'deck.sp'}: column 'i(ed)' holds 1 non-finite "
                                                   "value(s), first at row 7")):
        run_sweep(kit, spec)
    assert first.floor > 0
