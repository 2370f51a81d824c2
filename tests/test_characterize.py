"""Characterisation afresh with ngspice, Liberty against direct runs, peer, planted fault."""

import numpy as np
import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize.flow import characterize_cell, conditions
from benchwire.liberty.reader import read_arc_tables
from benchwire.liberty.stage import build_liberty, liberty_path
from benchwire.verify.compare import compare_tables, direct_points, held_out_points, worst_by_table
from benchwire.verify.faults import scale_length
from benchwire.verify.stage import N_HELD_OUT, verify_cell

ARC = BW_INV_1.arcs[0]


@pytest.fixture(scope="module")
def fresh(kit, root, tmp_path_factory):
    """bw_inv_1 characterised afresh from its extracted netlist; Liberty in a temp folder."""
    res = characterize_cell(kit, BW_INV_1, root)
    lib = build_liberty(kit, [res], tmp_path_factory.mktemp("lib") / "fresh.lib")
    return res, lib


@pytest.fixture(scope="module")
def verified(kit, root, fresh, tmp_path_factory):
    return verify_cell(kit, BW_INV_1, root, fresh[1], plot=tmp_path_factory.mktemp("plot") / "peer.png")


def test_grid_spans_ring_and_kit_range(fresh):
    t = fresh[0].arcs[0].tables
    assert t["index_1"].size >= 5 and t["index_2"].size >= 5
    assert t["index_1"][0] <= 10e-12 and t["index_1"][-1] >= 1.5e-9
    assert t["index_2"][0] <= 1e-15 and t["index_2"][-1] >= 0.18e-12


def test_fresh_liberty_reproduces_committed_sample(root, fresh):
    committed = read_arc_tables(liberty_path(root, "sky130A"), "bw_inv_1", "A", "Y")
    new = read_arc_tables(fresh[1], "bw_inv_1", "A", "Y")
    for name in ("index_1", "index_2", "cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        np.testing.assert_allclose(new[name], committed[name], rtol=5e-3, atol=0.1e-12, err_msg=name)


def test_input_capacitance_is_physical(fresh):
    caps = fresh[0].pin_caps["A"]
    assert 1e-15 < caps["rise_capacitance"] < 5e-15
    assert 1e-15 < caps["fall_capacitance"] < 5e-15


def test_liberty_against_direct_ngspice_at_held_out_points(verified):
    assert len(verified.worst) == 4
    bad = {k: v for k, v in verified.worst.items() if v["ratio"] > 1.0}
    assert not bad, f"outside 5 % / 2 ps: {bad}"
    assert verified.held_out_pass
    assert N_HELD_OUT >= 6


def test_held_out_check_catches_a_table_off_by_ten_percent(kit, root, fresh):
    _, cond = conditions(kit)
    tables = dict(fresh[0].arcs[0].tables)
    tables["cell_rise"] = tables["cell_rise"] * 1.10
    pts = held_out_points(tables["index_1"], tables["index_2"], N_HELD_OUT)
    measured = direct_points(BW_INV_1, ARC, BW_INV_1.netlist(root, "rc"), cond, pts)
    worst = worst_by_table(compare_tables(tables, measured))
    assert worst["cell_rise"].ratio > 1.0
    assert worst["cell_fall"].ratio <= 1.0


def test_peer_median_plain_netlist(verified):
    """Plain netlist against the kit's inv_1 tables: median |error| <= 25 %."""
    assert verified.peer_pass["plain"], f"plain median {verified.peer['plain']:.3f}"


@pytest.mark.xfail(strict=True, reason="PENDING.md row peer-inv1-extracted")
def test_peer_median_extracted_netlist(verified):
    """Extracted netlist against the kit's inv_1 tables: median |error| <= 10 %."""
    assert verified.peer_pass["extracted"], f"extracted median {verified.peer['extracted']:.3f}"


def test_peer_reason_kit_tables_disagree_with_kit_netlist(verified):
    """The measured reason behind the pending row: the kit's own netlist misses its tables too."""
    assert verified.peer["kit netlist"] > 0.10


def test_planted_fault_long_pulldown_caught_on_fall_arc(kit, root, fresh, tmp_path):
    """INV_1 pull-down length doubled: cell_fall and fall_transition leave tolerance."""
    good = read_arc_tables(fresh[1], "bw_inv_1", "A", "Y")
    rc = BW_INV_1.netlist(root, "rc")
    faulty = tmp_path / "bw_inv_1.longn.spice"
    faulty.write_text(scale_length(rc.read_text(), "sky130_fd_pr__nfet_01v8", 2.0))
    _, cond = conditions(kit)
    pts = held_out_points(good["index_1"], good["index_2"], N_HELD_OUT)
    measured = direct_points(BW_INV_1, ARC, faulty, cond, pts)
    worst = worst_by_table(compare_tables(good, measured))
    assert worst["cell_fall"].ratio > 1.0
    assert worst["fall_transition"].ratio > 1.0
