"""The kit peer as a hard gate at the kit's own table knots: the knots, the kit value at each, the pooled
median and its verdict (pure, on synthetic values), and the kit's own layout through benchwire's extraction.

The just-past cases scale our values so the pooled median lands at 10.5 % and 9.5 % of the kit's values
(25.5 % and 24.5 % for the plain netlist), ours slower (from above) and ours faster (from below): past the
bar fails, inside passes, for each netlist kind.
"""
import numpy as np
import pytest

from benchwire.characterize.tasks import ArcPoint, ArcTask
from benchwire.liberty.header import LibertyError
from benchwire.measure import Edge
from benchwire.verify import peer
from benchwire.verify.peer import (PeerError, PeerVerdict, gate_verdict, gate_verdicts, knot_errors, median_abs,
                                   peer_summary)
from benchwire.verify.peer_runs import INFO_KIND, INFO_PEERS, KIT_PEERS, OWN_GRID, PEER_KINDS, knot_points

#: The bars as the specification states them (the cases are built on these, never on the code's constants).
PEER_BARS = {"extracted": 0.10, "plain": 0.25}
#: Pooled medians (fractions) just past and just inside each bar: (median, passes).
JUST = {"extracted": [(0.105, False), (0.095, True), (0.102, False), (0.098, True)],
        "plain": [(0.255, False), (0.245, True), (0.252, False), (0.248, True)]}
#: Ours slower than the kit (errors from above) or faster (from below).
SIDES = {"slower": +1, "faster": -1}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: A kit-like arc: 7 x 7 knots (s, F), like the kit's drive-1 tables, inside our 5 ps..1.5 ns, 0.5..190 fF grid.
KIT_T = np.geomspace(0.01e-9, 1.5e-9, 7)
KIT_L = np.geomspace(0.5e-15, 0.18e-12, 7)
OWN = {"index_1": np.geomspace(5e-12, 1.5e-9, 12), "index_2": np.geomspace(0.5e-15, 0.19e-12, 12)}


def kit_tables(t=KIT_T, l=KIT_L) -> dict:
    """Kit tables whose every value differs (each table, knot and axis its own), SI."""
    i, j = np.meshgrid(np.arange(len(t)), np.arange(len(l)), indexing="ij")
    out = {"index_1": np.asarray(t, float), "index_2": np.asarray(l, float)}
    for k, table in enumerate(TABLES):
        out[table] = (20 + 3 * i + 7 * j + 0.5 * k) * 1e-12 * (1 + 0.01 * i * j)
    return out


def point(t: float, ld: float, out_edge: Edge, delay: float, tran: float, related: str = "A") -> ArcPoint:
    task = ArcTask(cell="bw_x", netlist="x.spice", related_pin=related, pin="Y", in_edge=out_edge.opposite,
                   out_edge=out_edge, transition=float(t), load=float(ld), supply=None, thresholds=None,
                   models=None)
    return ArcPoint(task=task, delay=delay, transition=tran, input_charge=0.0)


def runs_scaled(kt: dict, rel: dict[str, np.ndarray], related: str = "A") -> list[ArcPoint]:
    """Runs at every knot, both output edges, whose values are the kit's times (1 + rel[table][i, j])."""
    out = []
    for i, t in enumerate(kt["index_1"]):
        for j, ld in enumerate(kt["index_2"]):
            for edge in (Edge.RISE, Edge.FALL):
                d, s = f"cell_{edge.value}", f"{edge.value}_transition"
                out.append(point(t, ld, edge, kt[d][i, j] * (1 + rel[d][i, j]), kt[s][i, j] * (1 + rel[s][i, j]),
                                 related))
    return out


def spread(median: float, sign: int, shape, seed: int) -> dict[str, np.ndarray]:
    """Relative errors of sign ``sign`` for each table, scaled so the pooled median |error| is ``median``."""
    rng = np.random.default_rng(seed)
    base = {t: rng.uniform(0.2, 2.5, shape) for t in TABLES}
    pooled = np.median(np.concatenate([v.ravel() for v in base.values()]))
    return {t: sign * median * v / pooled for t, v in base.items()}


# ----------------------------------------------------------------------------- knots and kit values


def test_knots_are_every_index_pair_of_the_kit_arc():
    kt = kit_tables()
    knots = knot_points(kt, OWN, "kit.lib", "sky130_fd_sc_hd__inv_1", "A->Y")
    assert len(knots) == 49 == len(set(knots))
    assert knots[0] == (KIT_T[0], KIT_L[0]) and knots[6] == (KIT_T[0], KIT_L[6]) and knots[-1] == (KIT_T[-1],
                                                                                                      KIT_L[-1])
    assert {t for t, _ in knots} == set(KIT_T) and {ld for _, ld in knots} == set(KIT_L)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("end", ["below", "above"])
@pytest.mark.parametrize("order", ["increasing", "reversed"])
def test_a_knot_outside_our_grid_is_refused_naming_the_kit_liberty(axis, end, order):
    """One kit knot 1 % past our grid's least or greatest value, on either axis: one line naming the kit
    Liberty; the same grid given in either order (the least and greatest are taken, not the ends)."""
    own = {k: (v[::-1] if order == "reversed" else v) for k, v in OWN.items()}
    kt = kit_tables()
    ax = kt[axis].copy()
    if end == "below":
        ax[0] = OWN[axis][0] * 0.99
    else:
        ax[-1] = OWN[axis][-1] * 1.01
    kt[axis] = ax
    with pytest.raises(LibertyError, match=r"^/kit/x\.lib: cell sky130_fd_sc_hd__nand2_1 arc B->Y: "
                                           rf"{axis} knot .* outside benchwire's .* never extrapolated$"):
        knot_points(kt, own, "/kit/x.lib", "sky130_fd_sc_hd__nand2_1", "B->Y")
    # on our grid's ends exactly, and just inside them: accepted in either order
    kt[axis] = np.array([OWN[axis][0], OWN[axis][0] * 1.01, OWN[axis][-1] * 0.99, OWN[axis][-1]])
    try:
        knots = knot_points(kt, own, "/kit/x.lib", "c", "B->Y")
    except LibertyError as exc:
        pytest.fail(f"knots on and just inside our grid's ends refused: {exc}")
    assert len(knots) == 4 * 7


def test_knot_errors_take_the_kit_value_at_that_knot_of_that_edge():
    """A 3 x 4 kit arc (so index_1 and index_2 cannot be swapped unseen), every value different: each run's
    delay and transition are compared with its own edge's tables at exactly its knot."""
    kt = kit_tables(KIT_T[:3], KIT_L[:4])
    runs = [point(KIT_T[2], KIT_L[1], Edge.RISE, 1e-10, 2e-10), point(KIT_T[0], KIT_L[3], Edge.FALL, 3e-10, 4e-10)]
    errs = knot_errors(kt, runs)
    assert [(e.table, e.ours, e.kit) for e in errs] == [
        ("cell_rise", 1e-10, kt["cell_rise"][2, 1]), ("rise_transition", 2e-10, kt["rise_transition"][2, 1]),
        ("cell_fall", 3e-10, kt["cell_fall"][0, 3]), ("fall_transition", 4e-10, kt["fall_transition"][0, 3])]


def test_knot_errors_refuse_a_run_off_the_knots():
    kt = kit_tables()
    with pytest.raises(ValueError, match="not at a knot"):
        knot_errors(kt, [point(KIT_T[1] * 1.001, KIT_L[1], Edge.RISE, 1e-10, 1e-10)])
    with pytest.raises(ValueError, match="not at a knot"):
        knot_errors(kt, [point(KIT_T[1], np.sqrt(KIT_L[1] * KIT_L[2]), Edge.FALL, 1e-10, 1e-10)])


# ----------------------------------------------------------------------------- the verdict


def test_bars_are_the_specifications():
    assert peer.PEER_BARS == PEER_BARS
    assert set(PEER_KINDS) | {INFO_KIND} == set(peer.KIND_LABELS) and set(PEER_BARS) < set(PEER_KINDS)
    assert set(KIT_PEERS) == {"bw_inv_1", "bw_nand2_1", "bw_mux2_1", "bw_ebufn_1"}
    # cell set II against the kit's cells of its functions: information, under a kind without a bar
    assert set(INFO_PEERS) == {"bw_mux2_1", "bw_ebufn_1"} and INFO_KIND not in PEER_BARS


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_peer_gate_verdict_is_pass_or_fail_never_pending(kind):
    bar = PEER_BARS[kind]
    assert gate_verdict(kind, bar) == PeerVerdict(kind, "pass", bar, bar)
    assert gate_verdict(kind, 0.0).passed
    for bad in (bar * 1.0001, np.inf, np.nan):
        v = gate_verdict(kind, bad)
        assert v.verdict == "fail" and not v.passed and v.bar == bar


def test_peer_gate_kit_kinds_have_no_bar():
    for kind in ("kit netlist", "kit layout"):
        with pytest.raises(ValueError, match="no bar"):
            gate_verdict(kind, 0.0)
    assert set(gate_verdicts({"kit netlist": 9.0, "kit layout": 9.0, "plain": 0.1})) == {"plain"}


@pytest.mark.parametrize("cell, arcs", [("bw_inv_1", ("A",)), ("bw_nand2_1", ("A", "B"))])
@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("k", range(4))
def test_peer_gate_just_past_and_just_inside(cell, arcs, kind, side, k):
    """Our values at every knot of every arc, scaled so the pooled median lands just past or just inside the
    bar, ours slower or faster: past fails, inside passes."""
    target, passes = JUST[kind][k]
    kt = kit_tables()
    errs = []
    for n, related in enumerate(arcs):
        rel = spread(target, SIDES[side], (7, 7), seed=10 * n + k)
        errs += knot_errors(kt, runs_scaled(kt, rel, related))
    med = median_abs(errs)
    assert len(errs) == 4 * 49 * len(arcs)
    assert abs(med - target) < 0.02 * abs(target - PEER_BARS[kind]) + 1e-3 * target
    assert all(np.sign(e.rel_error) == SIDES[side] for e in errs)
    v = gate_verdicts({kind: med, "kit netlist": 0.5, "kit layout": 0.5})
    assert set(v) == {kind} and v[kind].verdict == ("pass" if passes else "fail")
    assert v[kind].median == med and v[kind].bar == PEER_BARS[kind]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("arc", ["A", "B"])
@pytest.mark.parametrize("table", TABLES)
def test_peer_gate_one_table_of_one_arc(kind, side, arc, table):
    """NAND2, two arcs x four tables x 49 knots. First, one table of one arc 3 x the bar, every other at half
    the bar: that table's diagnostic median alone is over, the pooled median stays at half the bar (pass).
    Then three other tables of the other arc at 1.3 x the bar, the rest at 0.8 x: the pooled median is
    0.8 x the bar (pass) until this one table is pushed to 1.3 x too, which takes it to (0.8 + 1.3) / 2 =
    1.05 x (fail)."""
    bar, s = PEER_BARS[kind], SIDES[side]
    kt = kit_tables()
    other = "B" if arc == "A" else "A"

    def errors(levels: dict[tuple[str, str], float], rest: float) -> list[PeerError]:
        out = []
        for related in ("A", "B"):
            rel = {t: np.full((7, 7), s * bar * levels.get((related, t), rest)) for t in TABLES}
            out += knot_errors(kt, runs_scaled(kt, rel, related))
        return out

    alone = errors({(arc, table): 3.0}, 0.5)
    assert median_abs(alone) == pytest.approx(0.5 * bar)
    assert gate_verdict(kind, median_abs(alone)).passed
    own_arc = alone[:196] if arc == "A" else alone[196:]
    by_table = {t: median_abs([e for e in own_arc if e.table == t]) for t in TABLES}
    assert [t for t, m in by_table.items() if m > bar] == [table]
    # pooled over both arcs, that table's diagnostic median lies halfway between its two arcs' levels
    assert peer_summary(alone)["tables"][table] == pytest.approx((3.0 + 0.5) / 2 * bar)
    three = {(other, t): 1.3 for t in TABLES if t != table}
    before = errors(three, 0.8)
    assert median_abs(before) == pytest.approx(0.8 * bar) and gate_verdict(kind, median_abs(before)).passed
    after = errors({**three, (arc, table): 1.3}, 0.8)
    assert median_abs(after) == pytest.approx(1.05 * bar)
    assert gate_verdict(kind, median_abs(after)).verdict == "fail"


# ----------------------------------------------------------------------------- medians in either order


@pytest.mark.parametrize("order", [1, -1])
def test_peer_medians_are_the_middle_in_either_order(order):
    """Unequal errors, given in either order: every median reported is the middle one (neither the least
    nor the greatest |error|), per table, per edge and pooled."""
    rel = {"cell_rise": [0.30, -0.02, 0.08], "rise_transition": [-0.50, 0.01, 0.12],
           "cell_fall": [0.04, -0.40, -0.06], "fall_transition": [0.002, 0.9, -0.03]}
    errs = [PeerError(t, 1e-11 * (k + 1), 1e-15, 1e-10 * (1 + r), 1e-10) for t, v in rel.items()
            for k, r in enumerate(v)][::order]
    s = peer_summary(errs)
    assert {t: round(m, 9) for t, m in s["tables"].items()} == {
        "cell_rise": 0.08, "rise_transition": 0.12, "cell_fall": 0.06, "fall_transition": 0.03}
    assert s["edges"]["rise"] == pytest.approx((0.08 + 0.12) / 2)   # 0.01 0.02 0.08 | 0.12 0.30 0.50
    assert s["edges"]["fall"] == pytest.approx((0.04 + 0.06) / 2)   # 0.002 0.03 0.04 | 0.06 0.40 0.9
    assert s["median"] == pytest.approx((0.06 + 0.08) / 2) == median_abs(errs)
    assert s["n"] == 12
    assert s["mean_signed"]["cell_fall"] == pytest.approx((0.04 - 0.40 - 0.06) / 3)


def test_peer_median_counts_a_non_finite_error_as_the_largest():
    errs = [PeerError("cell_rise", 1e-11, 1e-15, v, 1.0) for v in (1.01, np.nan, np.inf)]
    assert median_abs(errs) == np.inf
    with pytest.raises(ValueError, match="no peer error"):
        median_abs([])


# ----------------------------------------------------------------------------- the kit's own layout (tools)


@pytest.mark.parametrize("peer_cell", sorted(v for k, v in KIT_PEERS.items() if k not in INFO_PEERS))
def test_kit_layout_extracts_our_way_with_model_bins(kit, peer_cell):
    """The kit's shipped layout goes through benchwire's extraction (no subcells needed): the kit netlist's
    ports and devices (type, W, L), and every device size is one the model subset keeps bins for."""
    from benchwire.extract.magic_extract import read_netlist
    from benchwire.spice.models import cell_geometries, model_scale, netlist_geometries
    from benchwire.verify.peer_runs import kit_cell_netlist, kit_layout_netlist

    fets = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    layout, netlist = kit_layout_netlist(kit, peer_cell), kit_cell_netlist(kit, peer_cell)
    drawn = read_netlist(layout, peer_cell)
    assert drawn.devices and drawn.caps
    assert set(drawn.ports) == set(read_netlist(netlist, peer_cell).ports)
    scale = model_scale(kit.model_dir / "models_global.spice")

    def sizes(path):
        return sorted((round(g.w, 12), round(g.l, 12)) for g in netlist_geometries(path.read_text(), str(path),
                                                                                   fets, scale))

    assert sizes(layout) == sizes(netlist) and len(sizes(layout)) == 2
    kept = {(round(g.w, 12), round(g.l, 12)) for g in cell_geometries(kit)}
    assert set(sizes(layout)) <= kept


@pytest.mark.parametrize("cell, peer_cell", sorted(KIT_PEERS.items()))
def test_kit_knots_lie_inside_our_grid(kit, root, cell, peer_cell):
    """Every knot of the kit's shipped tables of each peer arc lies inside our characterisation grid, which
    is the committed library's grid."""
    from benchwire.cells import get_cell
    from benchwire.liberty.reader import read_arc_tables

    lib = root / "liberty" / "benchwire_sky130A_tt_025C_1v80.lib"
    from benchwire.liberty.reader import arc_selector
    from benchwire.verify.peer_runs import kit_selector

    for arc in get_cell(cell).arcs:
        if arc.timing_type.value == "three_state_disable":
            continue                     # no knot peer: the kit states no criterion (the disable study)
        kt = read_arc_tables(kit.hd_liberty(), peer_cell, arc.related_pin, arc.pin, **kit_selector(arc))
        ours = read_arc_tables(lib, cell, arc.related_pin, arc.pin, **arc_selector(arc))
        assert kt["timing_sense"] == arc.timing_sense.value
        assert all(np.allclose(ours[k], OWN_GRID[k], rtol=1e-6, atol=0) for k in OWN_GRID)
        knots = knot_points(kt, OWN_GRID, kit.hd_liberty(), peer_cell, arc.label)
        assert len(knots) == kt["index_1"].size * kt["index_2"].size == 49
