"""Whole-path check: the six-stage mixed chain timed by OpenSTA against ngspice, both input edges."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from benchwire.characterize.tasks import Supply
from benchwire.errors import BenchwireError, CheckError, SpiceError, ToolError
from benchwire.measure import Edge, Thresholds
from benchwire.path import stage as path_stage
from benchwire.path.chain import CHAIN, Chain, Stage, chain_verilog, inverting, resolve
from benchwire.path.compare import TOLERANCE, path_error, within
from benchwire.path.predict import edge_timing, sta_path
from benchwire.path.spice import (
    Window,
    chain_instances,
    input_window,
    measure_path,
    path_deck,
    spice_path,
    stage_delays,
)
from benchwire.sta.reports import NS, PF, parse_paths
from faults import scale_delay_tables

CASES = Path(__file__).parent / "cases" / "path"
LIB_NAME = "benchwire_sky130A_tt_025C_1v80.lib"
TR, LOAD = path_stage.IN_TRANSITION, path_stage.OUT_LOAD
#: Port order of the extracted cells' subckt lines.
PORTS = {
    "bw_inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "bw_inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "bw_inv_4": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "bw_nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "bw_nor2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "bw_buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


@pytest.fixture(scope="session")
def liberty(root) -> Path:
    return root / "liberty" / LIB_NAME


@pytest.fixture(scope="module")
def spice(kit, root):
    """ngspice timing of the chain of extracted netlists (cached deck)."""
    return spice_path(kit, path_stage.extracted_netlists(kit, root), TR, LOAD)


@pytest.fixture(scope="module")
def sta(tmp_path_factory, liberty):
    return sta_path(liberty, tmp_path_factory.mktemp("sta_path"), TR, LOAD)


# ---------------------------------------------------------------- the chain (pure)


def test_chain_resolves_pins_ties_and_senses():
    rs = resolve(CHAIN)
    assert [r.cell.name for r in rs] == ["bw_inv_1", "bw_nand2_1", "bw_nor2_1", "bw_inv_4", "bw_buf_1", "bw_inv_2"]
    assert [(r.in_pin, r.out_pin) for r in rs] == [("A", "Y")] * 4 + [("A", "X"), ("A", "Y")]
    assert rs[1].ties == {"B": 1} and rs[2].ties == {"B": 0}
    assert [r.inverting for r in rs] == [True, True, True, True, False, True]
    assert inverting(CHAIN)
    assert [s.fanout for s in CHAIN.stages] == [1, 2, 1, 2, 1, 0]
    assert CHAIN.loads() == [("l1_0", 1), ("l2_0", 2), ("l2_1", 2), ("l3_0", 3), ("l4_0", 4), ("l4_1", 4),
                             ("l5_0", 5)]


def test_chain_verilog_matches_case():
    text = chain_verilog(CHAIN)
    assert text == (CASES / "path6.v").read_text()
    assert "bw_nand2_1 x1 (.A(n1), .B(1'b1), .Y(n2));" in text
    assert "bw_nor2_1 x2 (.A(n2), .B(1'b0), .Y(n3));" in text
    assert "bw_buf_1 x4 (.A(n4), .X(n5));" in text
    assert "bw_inv_2 x5 (.A(n5), .Y(path_out));" in text
    assert len(re.findall(r"^\s*bw_inv_1 l\d_\d ", text, re.M)) == 7


@pytest.mark.parametrize("stage, message", [
    (Stage("bw_nand2_1", ties=(("B", 0),)), "blocked"),
    (Stage("bw_nor2_1", ties=(("B", 1),)), "blocked"),
    (Stage("bw_nand2_1"), "2 inputs left free"),
    (Stage("bw_nand2_1", ties=(("C", 1),)), "must set inputs of A, B"),
    (Stage("bw_inv_1", fanout=-1), "negative"),
    (Stage("bw_xor9"), "unknown cell"),
])
def test_bad_chain_is_refused(stage, message):
    with pytest.raises(BenchwireError, match=message):
        resolve(Chain(stages=(Stage("bw_inv_1"), stage)))


def test_chain_instances_connect_ports_by_name():
    lines = chain_instances(CHAIN, PORTS).splitlines()
    assert lines[0] == "Xx0 path_in 0 0 vpwr vpwr n1 bw_inv_1"
    assert lines[1] == "Xx1 n1 vpwr 0 0 vpwr vpwr n2 bw_nand2_1"
    assert lines[2] == "Xx2 n2 0 0 0 vpwr vpwr n3 bw_nor2_1"
    assert lines[4] == "Xx4 n4 0 0 vpwr vpwr n5 bw_buf_1"
    assert lines[5] == "Xx5 n5 0 0 vpwr vpwr path_out bw_inv_2"
    assert lines[6] == "Xl1_0 n1 0 0 vpwr vpwr l1_0_y bw_inv_1"
    assert len(lines) == 6 + 7


def test_chain_instances_name_the_bad_netlist():
    ports = dict(PORTS, bw_nor2_1=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(SpiceError, match=r"nor\.spice: \.subckt bw_nor2_1 port\(s\) C unknown"):
        chain_instances(CHAIN, ports, {"bw_nor2_1": "nor.spice"})
    ports = dict(PORTS, bw_buf_1=["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(SpiceError, match=r"bw_buf_1 port\(s\) Y unknown"):
        chain_instances(CHAIN, ports)


def test_input_window_full_swing_ramps():
    th = Thresholds()
    w = input_window(50e-12, th, t_start=100e-12, hold=2e-9)
    assert w.rise_end - w.rise_start == pytest.approx(50e-12 / 0.6)
    assert w.fall_end - w.fall_start == pytest.approx(50e-12 / 0.6)
    assert w.fall_start - w.rise_end == pytest.approx(2e-9)
    assert w.tstop == pytest.approx(w.fall_end + 2e-9)
    assert w.pwl(1.8).split()[:6] == ["0", "0", "1e-10", "0", "1.83333e-10", "1.8"]


def test_path_deck_includes_every_netlist(tmp_path):
    netlists = {}
    for name, ports in PORTS.items():
        netlists[name] = tmp_path / f"{name}.rc.spice"
        netlists[name].write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    w = input_window(TR, Thresholds())
    deck = path_deck(CHAIN, netlists, ".include /m/models.lib", Supply(1.8, 25.0), w, TR, LOAD)
    assert deck.count(".include ") == 1 + 6
    assert f'.include "{netlists["bw_nand2_1"].resolve()}"' in deck
    assert "Cout path_out 0 1e-14" in deck
    assert "set num_threads=1" in deck and ".temp 25.0" in deck and "Vpwr vpwr 0 1.8" in deck
    assert f"pwl({w.pwl(1.8)})" in deck
    assert "wrdata waves.txt v(path_in) v(n1) v(n2) v(n3) v(n4) v(n5) v(path_out)" in deck
    del netlists["bw_buf_1"]
    with pytest.raises(SpiceError, match="no netlist for bw_buf_1"):
        path_deck(CHAIN, netlists, "", Supply(1.8, 25.0), w, TR, LOAD)


def _ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def test_measure_path_on_known_waveforms():
    th, vdd = Thresholds(), 1.8
    w = Window(100e-12, 200e-12, 2.2e-9, 2.3e-9, 4.3e-9)
    t = np.linspace(0, w.tstop, 43001)
    vin = np.where(t < w.fall_start, _ramp(t, w.rise_start, w.rise_end, 0, vdd), _ramp(t, w.fall_start, w.fall_end, vdd, 0))
    d_rise_in, d_fall_in = 300e-12, 250e-12
    vout = np.where(t < w.fall_start, _ramp(t, 150e-12 + d_rise_in - 50e-12, 150e-12 + d_rise_in + 50e-12, vdd, 0),
                    _ramp(t, 2.25e-9 + d_fall_in - 40e-12, 2.25e-9 + d_fall_in + 40e-12, 0, vdd))
    m = measure_path(t, vin, vout, vdd, th, w, invert=True)
    assert m[Edge.RISE].out_edge is Edge.FALL and m[Edge.FALL].out_edge is Edge.RISE
    assert m[Edge.RISE].delay == pytest.approx(d_rise_in, abs=1e-15)
    assert m[Edge.FALL].delay == pytest.approx(d_fall_in, abs=1e-15)
    assert m[Edge.RISE].out_transition == pytest.approx(0.6 * 100e-12, rel=1e-6)
    assert m[Edge.FALL].out_transition == pytest.approx(0.6 * 80e-12, rel=1e-6)
    slow = np.where(t < w.fall_start, vout, _ramp(t, 2.3e-9, 6e-9, 0, vdd))  # still rising at the end
    with pytest.raises(CheckError, match="not settled high"):
        measure_path(t, vin, slow, vdd, th, w, invert=True)


def test_stage_delays_sum_to_path_delay():
    th, vdd = Thresholds(), 1.8
    t = np.linspace(0, 1e-9, 10001)
    nets = [_ramp(t, 100e-12 + k * 50e-12, 160e-12 + k * 50e-12, *((0, vdd) if k % 2 == 0 else (vdd, 0)))
            for k in range(4)]
    d = stage_delays(t, nets, vdd, th, Edge.RISE, [True, True, True], after=50e-12)
    assert d == pytest.approx((50e-12, 50e-12, 50e-12), abs=1e-15)
    with pytest.raises(CheckError, match="no fall crossing"):  # stage 1 declared non-inverting
        stage_delays(t, nets, vdd, th, Edge.RISE, [True, False, True], after=50e-12)


def test_edge_timing_parses_case_report():
    text = (CASES / "report_path6.txt").read_text()
    paths = parse_paths(text, NS, PF, "report_path6.txt")
    rise, fall = (edge_timing(p, CHAIN, "report_path6.txt") for p in paths)
    assert (rise.in_edge, rise.out_edge, fall.in_edge, fall.out_edge) == (Edge.RISE, Edge.FALL, Edge.FALL, Edge.RISE)
    assert len(rise.stage_delays) == 6
    assert sum(rise.stage_delays) == pytest.approx(rise.delay, abs=1e-14)
    assert rise.delay == pytest.approx(paths[0].arrival)
    cut = re.sub(r"^.*x3/Y.*\n", "", text, count=1, flags=re.M)
    with pytest.raises(ToolError, match="x3/Y"):
        edge_timing(parse_paths(cut, NS, PF)[0], CHAIN, "cut")


# ---------------------------------------------------------------- the gate (pure)


def test_path_error_sign_and_bad_reference():
    assert path_error(110e-12, 100e-12) == pytest.approx(0.10)
    assert path_error(90e-12, 100e-12) == pytest.approx(-0.10)
    with pytest.raises(ValueError, match="positive"):
        path_error(1e-12, 0.0)


@pytest.mark.parametrize("err, ok", [(0.11, False), (-0.11, False), (0.09, True), (-0.09, True)])
def test_gate_just_past_and_just_inside(err, ok):
    spice = 321.5e-12
    assert TOLERANCE == 0.10
    assert within(spice * (1 + err), spice) is ok


# ---------------------------------------------------------------- the tools on the committed library and cells
# These need every cell's extracted netlist and a Liberty holding all six cells.


def test_sta_times_both_edges(sta):
    assert set(sta) == {Edge.RISE, Edge.FALL}
    for e in (Edge.RISE, Edge.FALL):
        assert sta[e].out_edge is e.opposite
        assert len(sta[e].stage_delays) == 6 and min(sta[e].stage_delays) > 0
        assert 60e-12 < sta[e].delay < 1.5e-9


def test_spice_times_both_edges(spice):
    assert "path6" in spice.deck.read_text()
    for e in (Edge.RISE, Edge.FALL):
        m = spice.edges[e]
        assert m.out_edge is e.opposite
        assert 60e-12 < m.delay < 1.5e-9
        assert m.out_transition > 0
        assert len(m.stage_delays) == 6 and min(m.stage_delays) > 0
        assert sum(m.stage_delays) == pytest.approx(m.delay, rel=1e-9)


def test_sta_within_ten_percent_of_ngspice(sta, spice):
    for e in (Edge.RISE, Edge.FALL):
        err = path_error(sta[e].delay, spice.edges[e].delay)
        print(f"path input {e.value}: ngspice {spice.edges[e].delay * 1e12:.2f} ps, "
              f"OpenSTA {sta[e].delay * 1e12:.2f} ps, error {100 * err:+.2f} %")
        assert abs(err) <= TOLERANCE


@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
@pytest.mark.parametrize("err, ok", [(0.11, False), (-0.11, False), (0.09, True), (-0.09, True)])
def test_gate_on_scaled_liberty(tmp_path, liberty, sta, spice, edge, err, ok):
    """Delay tables scaled so OpenSTA's path delay is off by err: the gate fails at 11 %, passes at 9 %."""
    ref = spice.edges[edge].delay
    factor = (1 + err) * ref / sta[edge].delay
    lib = tmp_path / "scaled.lib"
    lib.write_text(scale_delay_tables(liberty.read_text(), factor))
    scaled = sta_path(lib, tmp_path, TR, LOAD)[edge].delay
    assert path_error(scaled, ref) == pytest.approx(err, abs=1e-4)
    assert within(scaled, ref) is ok


def test_path_stage_main_writes_report(tmp_path, root, make_run, capsys, sta, spice):
    for name in ("liberty", "cells"):
        os.symlink(root / name, tmp_path / name)
    run = make_run(tmp_path)
    assert path_stage.main(run) == 0
    rep = json.loads((tmp_path / "reports" / "path.json").read_text())
    assert rep["provenance"] == run.stamp.to_dict()
    assert rep["tolerance"] == TOLERANCE
    assert [s["cell"] for s in rep["chain"]] == [s.cell for s in CHAIN.stages]
    assert rep["chain"][1]["ties"] == {"B": 1} and [s["fanout"] for s in rep["chain"]] == [1, 2, 1, 2, 1, 0]
    assert rep["load_cell"] == "bw_inv_1" and rep["output_load_f"] == LOAD and rep["input_transition_s"] == TR
    edges = {e["input_edge"]: e for e in rep["edges"]}
    for e in (Edge.RISE, Edge.FALL):
        rec = edges[e.value]
        assert rec["delay_ngspice_s"] == pytest.approx(spice.edges[e].delay)
        assert rec["delay_sta_s"] == pytest.approx(sta[e].delay)
        assert rec["pass"] is True and abs(rec["error"]) <= TOLERANCE
        assert len(rec["stage_delays_ngspice_s"]) == len(rec["stage_delays_sta_s"]) == 6
    out = capsys.readouterr().out
    assert out.count("ok, tolerance 10 %") == 2


def test_missing_extracted_netlist_is_named(tmp_path, kit):
    (tmp_path / "cells" / "sky130A" / "bw_inv_1").mkdir(parents=True)
    with pytest.raises(BenchwireError, match=r"bw_inv_1\.rc\.spice: extracted netlist missing"):
        path_stage.extracted_netlists(kit, tmp_path)
