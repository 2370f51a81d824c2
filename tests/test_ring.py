"""Ring oscillator: frequency from crossings, ngspice deck, OpenSTA prediction, comparison."""
from __future__ import annotations

import json
import os
from pathlib import Path

import numpy as np
import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize.tasks import Supply
from benchwire.errors import CheckError, SpiceError
from benchwire.ring import stage as ring_stage
from benchwire.ring.freq import count_periods, ring_frequency, rising_crossings
from benchwire.ring.predict import sta_ring
from benchwire.ring.spice import ring_deck, ring_instances, spice_ring, subckt_ports
from faults import scale_delay_tables

LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def liberty(root) -> Path:
    return root / "liberty" / LIB_NAME


@pytest.fixture(scope="session")
def netlist(root) -> Path:
    return BW_INV_1.netlist(root, "rc")


# ---------------------------------------------------------------- frequency (pure)


def test_sine_frequency():
    f0 = 3.1e9
    t = np.linspace(0, 20 / f0, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f0 * t + 0.3)
    assert ring_frequency(t, v, 0.9, settle=3, periods=10) == pytest.approx(f0, rel=1e-6)


def test_square_frequency_with_startup():
    f0 = 2.0e9
    t = np.arange(0, 16 / f0, 1e-12)
    v = np.where((t * f0) % 1.0 < 0.5, 1.8, 0.0)
    v[t < 2 / f0] = 0.4  # start-up: not oscillating yet
    assert ring_frequency(t, v, 0.9, settle=2, periods=8) == pytest.approx(f0, rel=1e-3)


def test_too_few_periods_raises():
    f0 = 1e9
    t = np.linspace(0, 5 / f0, 5001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f0 * t - 1.0)
    assert count_periods(t, v, 0.9) == 4
    with pytest.raises(CheckError, match="4 whole period"):
        ring_frequency(t, v, 0.9, settle=3, periods=10)


def test_bad_arrays_raise():
    with pytest.raises(ValueError):
        rising_crossings(np.arange(3.0), np.arange(4.0), 0.5)
    with pytest.raises(ValueError):
        rising_crossings(np.array([0.0, 0.0, 1.0]), np.arange(3.0), 0.5)


# ---------------------------------------------------------------- deck


def test_instances_connect_ports_by_name():
    text = ".subckt bw_inv_1 VPWR Y VGND A\n+ VNB VPB\n.ends\n"
    ports = subckt_ports(text, "bw_inv_1", "x.spice")
    assert ports == ["VPWR", "Y", "VGND", "A", "VNB", "VPB"]
    lines = ring_instances(BW_INV_1, ports, 3).splitlines()
    assert lines[2] == "X2 vpwr n0 0 n2 0 vpwr bw_inv_1"


def test_missing_port_raises():
    with pytest.raises(SpiceError, match="x.spice.*VPB"):
        ring_instances(BW_INV_1, ["A", "Y", "VGND", "VNB", "VPWR"], 5, "x.spice")
    with pytest.raises(SpiceError, match="x.spice: no .subckt bw_inv_1"):
        subckt_ports(".subckt other A Y\n.ends\n", "bw_inv_1", "x.spice")


def test_deck_contents(netlist):
    deck = ring_deck(BW_INV_1, netlist, 5, ".include models.lib", 4e-9, 1e-12, Supply(1.8, 25.0))
    for need in ("set num_threads=1", ".temp 25", ".ic v(n0)=0", "wrdata waves.txt v(n0)",
                 "set wr_singlescale", "set wr_vecnames", "Vpwr vpwr 0 1.8", "X4 "):
        assert need in deck
    assert ".subckt bw_inv_1" in deck
    assert "${" not in deck


# ---------------------------------------------------------------- tools


def test_sta_prediction_converges(tmp_path, liberty):
    st = sta_ring(liberty, BW_INV_1, tmp_path, 5)
    assert 1 <= st.iterations <= 12
    assert 1e-12 < st.t_rise < 1e-9 and 1e-12 < st.t_fall < 1e-9
    assert st.frequency == pytest.approx(1 / (2 * 5 * st.t_stage))


def test_ring_prediction_within_tolerance(kit, liberty, netlist, tmp_path):
    sp = spice_ring(kit, BW_INV_1, netlist, 5)
    st = sta_ring(liberty, BW_INV_1, tmp_path, 5)
    assert sp.periods == 10
    assert abs(st.frequency / sp.frequency - 1) <= ring_stage.TOLERANCE


def test_scaled_liberty_is_caught_by_value(kit, liberty, netlist, tmp_path):
    """Planted fault: cell delays x1.5 -> OpenSTA frequency out of the 10 % tolerance (no tool error)."""
    bad = tmp_path / "scaled.lib"
    bad.write_text(scale_delay_tables(liberty.read_text(), 1.5))
    sp = spice_ring(kit, BW_INV_1, netlist, 5)
    good = sta_ring(liberty, BW_INV_1, tmp_path / "good", 5)
    slow = sta_ring(bad, BW_INV_1, tmp_path / "bad", 5)
    assert slow.frequency < good.frequency / 1.3
    assert abs(slow.frequency / sp.frequency - 1) > ring_stage.TOLERANCE


def test_ring_stage_main_pass_and_fail(kit, root, tmp_path, make_run):
    good = tmp_path / "good"
    good.mkdir()
    os.symlink(root / "cells", good / "cells")
    os.symlink(root / "liberty", good / "liberty")
    assert ring_stage.main(make_run(good)) == 0
    rep = json.loads((good / "reports" / "ring.json").read_text())
    (ring,) = rep["rings"]
    assert ring["pass"] and abs(ring["error"]) <= 0.10
    assert ring["ratio"] == pytest.approx(ring["f_sta_hz"] / ring["f_ngspice_hz"])

    bad = tmp_path / "bad"
    (bad / "liberty").mkdir(parents=True)
    os.symlink(root / "cells", bad / "cells")
    (bad / "liberty" / LIB_NAME).write_text(scale_delay_tables((root / "liberty" / LIB_NAME).read_text(), 1.5))
    assert ring_stage.main(make_run(bad)) == 1
    assert json.loads((bad / "reports" / "ring.json").read_text())["rings"][0]["pass"] is False
