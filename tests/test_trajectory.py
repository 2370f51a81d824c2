"""Device tables along the trajectories of the landed cells and a transmission gate.

Pure functions on synthetic waveforms (SI units: s, V, A, F), then one run on the real
ngspice and kit: every gated edge within its bar.
"""
from __future__ import annotations

import numpy as np
import pytest

from benchwire.devices.sweep import DeviceSpec
from benchwire.devices.trajectory import (BAR, DEPARTURE, JUNCTION_SHARE, Case, DeviceResult, InternalResult,
                                          OffResult, OutputResult, Stats, SwingResult, cases_of, cell_circuit,
                                          cell_instances, check_trajectories, drift, error_stats, failures,
                                          format_section, implied_delay_error, implied_time_change,
                                          internal_shift, node_current, point_lines, render_points,
                                          row_weights, tg_circuit, unique_points, window)
from benchwire.errors import BenchwireError, SpiceError
from benchwire.measure import Edge, Thresholds

VDD = 1.8
DECK = "runs/nokit/trajectory.sp"

NETLIST = """* a two-input cell in the extracted form
.subckt cell A B VGND VNB VPB VPWR Y
X0 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0675 pd=0.77 as=0.13 ps=1.52 w=0.5 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X2 Y A a_1# VNB sky130_fd_pr__nfet_01v8 ad=0.0675 pd=0.77 as=0.0675 ps=0.77 w=0.5 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
C0 A B 0.1853f
.ends
"""

INV = """.subckt bw_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.195 ps=1.9 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
.ends
"""


# -- implied delay error ---------------------------------------------------------------------------
def swing(ratio: float, n: int = 201):
    """A window of 100 ps over which the table's current is ``ratio`` times the kit's (which varies)."""
    t = np.linspace(0.0, 100e-12, n)
    i_kit = 1e-4 * (1.0 + 0.5 * np.sin(t / 30e-12))
    return t, i_kit, ratio * i_kit


def test_table_twice_the_kit_takes_half_the_time():
    t, k, tab = swing(2.0)
    assert implied_time_change(t, k, tab, 0.0, 100e-12) == pytest.approx(-50e-12, rel=1e-12)
    assert implied_delay_error(t, k, tab, 0.0, 100e-12, 100e-12) == pytest.approx(-0.5, rel=1e-12)


def test_known_ratio_gives_known_error_over_the_delay():
    # the table 3 % weaker: the same charge takes 1/0.97 of the time; the window is 80 ps, the delay 40 ps
    t, k, tab = swing(0.97)
    got = implied_delay_error(t, k, tab, 10e-12, 90e-12, 40e-12)
    assert got == pytest.approx((1 / 0.97 - 1) * 80e-12 / 40e-12, rel=1e-12)


def test_window_ends_between_rows_are_interpolated():
    t = np.array([0.0, 1e-12, 2e-12, 3e-12])
    k = np.full(4, 2e-4)
    tab = np.array([1e-4, 1e-4, 1e-4, 1e-4])
    # ratio 2 everywhere: the change is the window's length, wherever its ends fall
    assert implied_time_change(t, k, tab, 0.25e-12, 2.6e-12) == pytest.approx(2.35e-12, rel=1e-12)


def test_equal_currents_change_nothing():
    t, k, _ = swing(1.0)
    assert implied_time_change(t, k, k.copy(), 0.0, 100e-12) == 0.0


def test_negative_currents_same_rule():
    # a falling output: both currents negative; the table 2x the kit is still twice as fast
    t, k, tab = swing(2.0)
    assert implied_time_change(t, -k, -tab, 0.0, 100e-12) == pytest.approx(-50e-12, rel=1e-12)


def test_table_current_of_the_other_sign_never_gets_there():
    t, k, tab = swing(1.0)
    tab = tab.copy()
    tab[100] = -tab[100]
    assert implied_time_change(t, k, tab, 0.0, 100e-12) == float("inf")


@pytest.mark.parametrize("bad", ["nan", "shape", "window"])
def test_implied_rejects_bad_input(bad):
    t, k, tab = swing(1.1)
    if bad == "nan":
        tab = tab.copy()
        tab[3] = np.nan
        with pytest.raises(BenchwireError, match="non-finite"):
            implied_time_change(t, k, tab, 0.0, 100e-12)
    elif bad == "shape":
        with pytest.raises(BenchwireError, match="one length"):
            implied_time_change(t, k, tab[:-1], 0.0, 100e-12)
    else:
        with pytest.raises(BenchwireError, match="not inside"):
            implied_time_change(t, k, tab, 0.0, 200e-12)


def test_delay_must_be_positive():
    t, k, tab = swing(1.1)
    with pytest.raises(BenchwireError, match="not a positive time"):
        implied_delay_error(t, k, tab, 0.0, 100e-12, 0.0)


def result_with(error: float, out_edge: Edge = Edge.FALL, circuit: str = "nokit_cell") -> SwingResult:
    """A switching run whose output's implied delay error is ``error``, measured from synthetic waves."""
    t, k, _ = swing(1.0)
    if out_edge is Edge.FALL:
        k = -k                                 # a falling output: the net current out of the node
    tab = k / (1.0 + error)                    # the table weaker by 1 + error: slower by ``error``
    implied = implied_delay_error(t, k, tab, 0.0, 100e-12, 100e-12)
    stats = Stats(1, 0.0, 0.0)
    dev = DeviceResult("X0", DeviceSpec("sky130_fd_pr__nfet_01v8", 5e-7, 1.5e-7), 2e-4, stats, None, 1e-9,
                       (1.8, 1.8, 0.0, 0.0))
    in_edge = out_edge.opposite if circuit == "nokit_cell" else out_edge
    return SwingResult(Case(circuit, "A", in_edge, out_edge, "B=1", True), 100e-12, (0.0, 100e-12),
                       OutputResult("Y", implied, implied, 0.0, stats), (), (dev,), DECK)


@pytest.mark.parametrize("out_edge", [Edge.RISE, Edge.FALL])
@pytest.mark.parametrize("error, passes", [(0.01055, False), (-0.01055, False), (0.00945, True), (-0.00945, True),
                                           (0.011, False), (-0.011, False)])
def test_bar_just_past_fails_just_inside_passes(error, passes, out_edge):
    """The 1 % bar: 1.055 % (table slower) and -1.055 % (faster) fail, +-0.945 % pass, on a rising and
    a falling output."""
    r = result_with(error, out_edge)
    assert r.output.implied == pytest.approx(error, rel=1e-9)
    assert (r.failures() == []) is passes
    assert (failures([r]) == []) is passes
    assert BAR == 0.01


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("bad", range(4))
def test_one_edge_past_the_bar_among_passing_edges_is_the_one_named(bad, sign):
    """Four edges (a cell and the transmission gate, output rising and falling), one of them 1.055 %
    off (table slower or faster), the others 0.5 % off: exactly that edge fails, whichever it is."""
    edges = [(c, e) for c in ("nokit_cell", "tg") for e in (Edge.RISE, Edge.FALL)]
    results = [result_with(sign * (0.01055 if k == bad else 0.005), e, c) for k, (c, e) in enumerate(edges)]
    got = failures(results)
    assert len(got) == 1
    assert got[0].startswith(results[bad].case.label + ": implied delay error")
    assert f"{100 * sign * 0.01055:+.3f} %" in got[0]


# -- window, drift, internal node --------------------------------------------------------------------
def ramps(out_lag: float):
    """Input ramp 20 .. 100 ps rising; output falling linearly from ``20 ps + out_lag`` over 100 ps."""
    t = np.linspace(0.0, 400e-12, 4001)
    vin = np.clip((t - 20e-12) / 80e-12, 0, 1) * VDD
    vout = VDD * (1 - np.clip((t - 20e-12 - out_lag) / 100e-12, 0, 1))
    return t, vin, vout


def test_window_starts_at_the_earlier_of_input_trip_and_output_departure():
    t, vin, vout = ramps(out_lag=0.0)            # output departs at 21 ps, before the input's 60 ps
    t_a, t_in, t_out = window(t, vin, vout, VDD, Edge.RISE, Edge.FALL, Thresholds(), 0.0)
    assert t_in == pytest.approx(60e-12)
    assert t_out == pytest.approx(70e-12)
    assert t_a == pytest.approx(20e-12 + DEPARTURE * 100e-12)
    t, vin, vout = ramps(out_lag=60e-12)          # output departs at 81 ps, after the input's trip
    t_a, t_in, _ = window(t, vin, vout, VDD, Edge.RISE, Edge.FALL, Thresholds(), 0.0)
    assert t_a == t_in


def test_window_without_output_crossing_names_the_deck():
    t, vin, _ = ramps(0.0)
    with pytest.raises(SpiceError, match="runs/nokit/trajectory.sp.*output"):
        window(t, vin, np.full_like(t, VDD), VDD, Edge.RISE, Edge.FALL, Thresholds(), 0.0, DECK)


def test_drift_of_a_constant_leak():
    t = np.linspace(0.0, 1e-9, 11)
    assert drift(t, np.full_like(t, 1e-12), 10e-15, 0.0, 1e-9) == pytest.approx(1e-7)   # 1 pA for 1 ns on 10 fF
    with pytest.raises(BenchwireError, match="not positive"):
        drift(t, np.full_like(t, 1e-12), 0.0, 0.0, 1e-9)


def test_internal_shift_of_a_linear_node():
    # a node held by 1 mS: a table current 1 uA too high moves it 1 mV up
    g = np.full(5, -1e-3)
    k = np.linspace(-1e-5, 1e-5, 5)
    assert internal_shift(k, k + 1e-6, g) == pytest.approx(np.full(5, 1e-3))
    with pytest.raises(BenchwireError, match="no quasi-equilibrium"):
        internal_shift(k, k, np.r_[g[:4], 1e-9])


def test_node_current_signs():
    # device 0 drains into y, device 1 sources into y; currents are into the device terminals
    terms = [("X0", np.array([1e-4]), np.array([-1e-4])), ("X1", np.array([2e-5]), np.array([-2e-5]))]
    ends = [("y", "gnd"), ("vdd", "y")]
    assert node_current(terms, "y", ends) == pytest.approx([-1e-4 + 2e-5])


def test_error_stats_time_weighted():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    w = row_weights(t, 1.0)
    assert list(w) == [0.0, 0.5, 1.5, 1.0]
    s = error_stats(np.array([9.0, 1.0, 2.0, 3.0]), w)
    assert s.n == 3 and s.worst == 3.0
    assert s.rms == pytest.approx(np.sqrt((0.5 * 1 + 1.5 * 4 + 1.0 * 9) / 3.0))
    with pytest.raises(BenchwireError, match="no row"):
        error_stats(np.ones(4), np.zeros(4))


def test_unique_points_round_and_map_back():
    a = np.array([[1.8, 1.8, 0.0, 0.0], [1.8, 1.8, 0.0, 0.0], [0.9, 1.8, 2e-7, 0.0]])
    b = np.array([[0.9, 1.8, 0.0, 0.0]])
    uniq, inv = unique_points([a, b])
    assert len(uniq) == 2
    assert np.allclose(uniq[inv[0]], np.round(a, 6)) and np.allclose(uniq[inv[1]], b)


# -- netlists and decks ---------------------------------------------------------------------------
def test_cell_instances_and_circuit():
    ports, insts = cell_instances(NETLIST, "cell", "nokit.spice", 1e-6)
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [i.name for i in insts] == ["X0", "X1", "X2", "X3"]
    assert insts[2].spec == DeviceSpec("sky130_fd_pr__nfet_01v8", 5e-7, 1.5e-7)
    assert insts[0].param_text(junction=False) == "ad=0 pd=0 as=0 ps=0 w=0.5 l=0.15"
    c = cell_circuit(NETLIST, "cell", "nokit.spice", 1e-6, "Y")
    assert c.internal == ("a_1#",)
    assert dict(c.vectors)["a_1#"] == "v(xdut.a_1#)" and dict(c.vectors)["Y"] == "v(y)"
    assert [i.name for i in c.on_node("Y")] == ["X1", "X2", "X3"]


def test_cell_instance_without_junction_geometry_is_an_error():
    bad = NETLIST.replace(" ad=0.0675 pd=0.77 as=0.13 ps=1.52", "")
    with pytest.raises(BenchwireError, match="nokit.spice.*X0.*ad, as, pd, ps"):
        cell_instances(bad, "cell", "nokit.spice", 1e-6)


def test_transmission_gate_takes_the_inverter_devices():
    c = tg_circuit(INV, "nokit_inv.spice", 1e-6)
    n, p = c.instances
    assert (n.d, n.g, n.s, n.b) == ("in", "gn", "out", "vss")
    assert (p.d, p.g, p.s, p.b) == ("in", "gp", "out", "vdd")
    assert p.spec == DeviceSpec("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 1.5e-7)
    assert [(cs.side, cs.in_edge, cs.swing) for cs, _ in cases_of(c)] == [
        ("gate on", Edge.RISE, True), ("gate on", Edge.FALL, True),
        ("gate off", Edge.RISE, False), ("gate off", Edge.FALL, False)]


def test_points_deck_one_op_per_point_then_the_on_state():
    _, insts = cell_instances(NETLIST, "cell", "nokit.spice", 1e-6)
    pts = np.array([[0.5, 1.8, 0.0, 0.0], [1.0, 0.9, 0.1, 0.0]])
    text = render_points("cell", insts[1], pts, False, '.include "/nokit/models.lib"', "nokit models", VDD, 25.0)
    assert text.count("\nop\n") == 3
    assert "ad=0 pd=0 as=0 ps=0 w=1 l=0.15" in text and ".temp 25" in text
    assert "set num_threads=1" in text and "${" not in text
    # the pfet's on state: bulk and source at the supply, gate and drain at 0
    last = point_lines(pts, (0.0, 0.0, VDD, VDD)).splitlines()[-9:-5]
    assert last == ["alter vd dc = 0.000000000", "alter vg dc = 0.000000000", "alter vs dc = 1.800000000",
                    "alter vb dc = 1.800000000"]


def test_format_section_lines():
    lines = format_section([result_with(0.011), result_with(-0.005),
                            OffResult(Case("tg", "in", Edge.RISE, Edge.RISE, "gate off", False), 1e-9, 1e-7, 1.1e-7,
                                      -2e-5, result_with(0.0).devices, DECK)])
    text = "\n".join(lines)
    assert lines[0] == "## Trajectories"
    assert "| nokit_cell | A (B=1) | rise -> fall | Y | 100.00 | +1.100 |" in text
    assert text.count("| FAIL |") == 1 and text.count("| pass |") == 1
    assert "+1e-05" in text                    # table - kit drift, mV
    assert f"negligible below {100 * JUNCTION_SHARE:g} % of it" in text


# -- the real kit ------------------------------------------------------------------------------------
def test_trajectories_within_the_bar(kit, root):
    results = check_trajectories(kit, root)
    swings = [r for r in results if isinstance(r, SwingResult)]
    assert len(swings) == 10 and len(results) == 12       # 2 cells x 2 inputs x 2 edges, tg on x 2; tg off x 2
    assert all(r.delay > 0 and np.isfinite(r.output.implied) for r in swings)
    assert {x.node for r in swings for x in r.internal} >= {"a_111_47#", "a_111_297#"}
    assert all(isinstance(x, InternalResult) for r in swings for x in r.internal)
    lines = format_section(results)
    assert any(line.startswith("Junction geometry") for line in lines)
    table = "\n".join(f"{r.case.label}: {100 * r.output.implied:+.3f} %" for r in swings)
    assert failures(results) == [], f"implied delay errors (bar {100 * BAR:g} %):\n{table}"
    assert sum(r.case.circuit == "tg" for r in swings) == 2
