"""The library afresh: every cell characterised with ngspice, every Liberty entry against direct runs,
peers, and planted faults caught by values."""
import dataclasses
import re

import numpy as np
import pytest

from benchwire.cells import BW_INV_1, CELLS
from benchwire.characterize.flow import conditions, mag_area
from benchwire.characterize.tasks import ArcPoint, ArcTask
from benchwire.errors import BenchwireError, SpiceError
from benchwire.liberty.reader import arc_selector, read_arc_tables, read_pin_attrs
from benchwire.liberty.stage import liberty_path
from benchwire.logic import unateness
from benchwire.measure import Edge
from benchwire.verify.compare import ABS_TOL, REL_TOL, compare_tables, direct_points, worst_by_table
from benchwire.verify.entries import compare_declared, table_checks
from benchwire.verify.peer import PEER_BARS, gate_verdict
from benchwire.verify.stage import verify_cell
import faults
from conftest import held_out_points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NAMES = list(CELLS)


def test_grid_spans_ring_and_kit_range(library):
    t = library[0]["bw_inv_1"].arcs[0].tables
    assert t["index_1"].size >= 5 and t["index_2"].size >= 5
    assert t["index_1"][0] <= 10e-12 and t["index_1"][-1] >= 1.5e-9
    assert t["index_2"][0] <= 1e-15 and t["index_2"][-1] >= 0.18e-12


@pytest.mark.parametrize("name", NAMES)
def test_fresh_liberty_reproduces_committed_sample(root, library, name):
    """The committed Liberty holds exactly what a cache-less characterisation gives today."""
    committed, fresh = liberty_path(root, "sky130A"), library[1]
    for arc in CELLS[name].arcs:
        old = read_arc_tables(committed, name, arc.related_pin, arc.pin, **arc_selector(arc))
        new = read_arc_tables(fresh, name, arc.related_pin, arc.pin, **arc_selector(arc))
        assert (old["timing_sense"], old["when"]) == (new["timing_sense"], new["when"])
        keys = [k for k in ("index_1", "index_2", *TABLES) if k in new]
        assert keys == [k for k in ("index_1", "index_2", *TABLES) if k in old]
        for key in keys:
            np.testing.assert_allclose(new[key], old[key], rtol=1e-6, err_msg=f"{name} {arc} {key}")
    assert _same_attrs(read_pin_attrs(committed, name), read_pin_attrs(fresh, name))


def _same_attrs(a: dict, b: dict) -> bool:
    assert a.keys() == b.keys()
    for pin in a:
        assert a[pin].keys() == b[pin].keys(), pin
        for k, v in a[pin].items():
            assert v == (pytest.approx(b[pin][k], rel=1e-6) if isinstance(v, float) else b[pin][k]), (pin, k)
    return True


@pytest.mark.parametrize("name", NAMES)
def test_liberty_declarations_follow_the_cell(root, library, name):
    """function strings, timing_sense derived from them, limits at the grid edges, area from the layout."""
    cell, lib = CELLS[name], library[1]
    attrs = read_pin_attrs(lib, name)
    out = cell.outputs[0]
    assert attrs[out.name]["function"] == out.function
    inputs = tuple(p.name for p in cell.inputs)
    for arc in cell.arcs:
        t = read_arc_tables(lib, name, arc.related_pin, arc.pin, **arc_selector(arc))
        assert t["timing_type"] == arc.timing_type.value and t["when"] == arc.when
        if arc.is_three_state:
            # enabled by TE_B falling, disabled by its rise
            assert t["timing_sense"] == {"three_state_enable": "negative_unate",
                                         "three_state_disable": "positive_unate"}[arc.timing_type.value]
        else:
            sense = unateness(out.function, arc.related_pin, inputs)
            assert t["timing_sense"] == (arc.group if sense == "non_unate" else sense)
        assert attrs[arc.related_pin]["max_transition"] == pytest.approx(t["index_1"][-1], rel=1e-6)
        assert attrs[arc.pin]["max_transition"] == pytest.approx(t["index_1"][-1], rel=1e-6)
        if "index_2" in t:
            assert attrs[arc.pin]["max_capacitance"] == pytest.approx(t["index_2"][-1], rel=1e-6)
    for pin in cell.inputs:
        caps = attrs[pin.name]
        assert 0.5e-15 < caps["fall_capacitance"] < 20e-15 and 0.5e-15 < caps["rise_capacitance"] < 20e-15
        if name in ("bw_inv_1", "bw_inv_2", "bw_inv_4", "bw_nand2_1", "bw_nor2_1", "bw_buf_1"):
            assert caps["fall_capacitance"] < caps["rise_capacitance"]  # measured on cell set I
        assert caps["capacitance"] == pytest.approx(0.5 * (caps["rise_capacitance"] + caps["fall_capacitance"]))
    text = lib.read_text()
    m = re.search(r"cell \(" + name + r"\) \{\s*area : ([0-9.]+);", text)
    assert float(m.group(1)) == pytest.approx(mag_area(cell.folder(root) / f"{name}.mag"), rel=1e-6)


def test_nand2_inputs_have_their_own_tables(library):
    """NAND2 A and B each from their own runs: the stack position shows in the values."""
    res = library[0]["bw_nand2_1"]
    a, b = res.arc("A", "Y").tables, res.arc("B", "Y").tables
    assert not np.allclose(a["cell_fall"], b["cell_fall"], rtol=1e-3, atol=0)
    assert res.pin_caps["A"] != res.pin_caps["B"]


@pytest.mark.parametrize("name", NAMES)
def test_every_entry_against_direct_ngspice(verified, name):
    """Tables at held-out points (5 % or 2 ps) and non-decreasing in load, timing_sense from the simulated
    output, limits, and input capacitances by a second method (5 %)."""
    res = verified(name)
    entries = {c.entry for c in res.checks}
    assert entries == {"timing_sense", *TABLES, *(f"{t} monotone in load" for t in TABLES), "max_transition",
                       "max_capacitance", "rise_capacitance", "fall_capacitance", "capacitance"}
    bad = [c for c in res.checks if not c.passed]
    assert not bad, bad


@pytest.mark.parametrize("name", ["bw_inv_1", "bw_nand2_1"])
@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_peer_gate_at_the_kit_knots(verified, name, kind):
    """Own cell against the kit's shipped tables at every knot of every arc (both edges, delay and transition,
    pooled): median |error| <= 10 % extracted, <= 25 % plain; a hard gate (measured on the drive-1 netlists
    before the stress parameters: bw_inv_1 8.6 / 9.5 %, bw_nand2_1 with its 1.00 um stack 20.6 / 20.1 %)."""
    res = verified(name)
    detail = res.peer_detail["kinds"][kind]
    assert detail["n"] == 4 * 49 * len(CELLS[name].arcs)
    assert res.peer_pass[kind] is gate_verdict(kind, res.peer[kind]).passed
    assert res.peer_pass[kind], f"{name} {kind} median {100 * res.peer[kind]:.1f} % over {100 * PEER_BARS[kind]:.0f} %"


def test_peer_reason_kit_tables_disagree_with_kit_netlist(verified):
    """Beside the gate, as information: the kit's own inv_1 netlist misses its own shipped tables (12.9 %,
    its rise 18 % slow), and the kit's own layout through our extraction lands where our cell does."""
    res = verified("bw_inv_1")
    assert res.peer["kit netlist"] > 0.10
    assert set(res.peer) == {"extracted", "plain", "kit netlist", "kit layout"} and set(res.peer_pass) == {
        "extracted", "plain"}
    assert abs(res.peer["kit layout"] - res.peer["extracted"]) < 0.02


@pytest.mark.parametrize("name", ["bw_inv_1", "bw_nand2_1"])
def test_peer_medians_agree_with_our_tables_at_the_knots(kit, verified, library, name):
    """Second computation of the extracted medians: our own Liberty tables (characterised independently of
    verify's runs) looked up at the kit's knots against the kit values give each table's median within 1.5
    points (measured: within 0.7), so a swapped edge (inv_1 rise 25-30 % against fall 3-5 %), a factor of 2
    or a transposed knot shows."""
    from benchwire.verify.interp import table_lookup
    from benchwire.verify.peer import PeerError, peer_summary
    from benchwire.verify.peer_runs import KIT_PEERS

    errs = []
    for arc in CELLS[name].arcs:
        a = (arc.related_pin, arc.pin)
        kt, ot = read_arc_tables(kit.hd_liberty(), KIT_PEERS[name], *a), read_arc_tables(library[1], name, *a)
        errs += [PeerError(tab, tr, ld, table_lookup(ot["index_1"], ot["index_2"], ot[tab], tr, ld), kt[tab][i, j])
                 for i, tr in enumerate(kt["index_1"]) for j, ld in enumerate(kt["index_2"]) for tab in TABLES]
    ours, direct = peer_summary(errs), verified(name).peer_detail["kinds"]["extracted"]
    assert set(ours["tables"]) == set(direct["tables"]) == set(TABLES)
    for tab in TABLES:
        assert abs(ours["tables"][tab] - direct["tables"][tab]) < 0.015, tab
    assert abs(ours["median"] - direct["median"]) < 0.015


def _grid_points(tables: dict, arc) -> list[ArcPoint]:
    """The characterisation's own ngspice values at the grid points, as measured points."""
    cond_task = dict(cell="x", netlist="x", related_pin=arc.related_pin, pin=arc.pin, supply=None,
                     thresholds=None, models=None)
    pts = []
    for in_edge in (Edge.RISE, Edge.FALL):
        out = in_edge.opposite if arc.timing_sense.value == "negative_unate" else in_edge
        for i, tr in enumerate(tables["index_1"]):
            for j, ld in enumerate(tables["index_2"]):
                task = ArcTask(in_edge=in_edge, out_edge=out, transition=float(tr), load=float(ld), **cond_task)
                pts.append(ArcPoint(task, tables[f"cell_{out.value}"][i, j], tables[f"{out.value}_transition"][i, j],
                                    0.0))
    return pts


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("scale, passes", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_scaled_table_of_one_arc_against_its_ngspice_values(library, table, scale, passes):
    """A bw_nand2_1 A->Y table scaled by 1.06 or 0.94 fails the 5 % / 2 ps gate against ngspice at the
    grid points; 1.04 and 0.96 pass (delay and transition, rise and fall)."""
    arc = library[0]["bw_nand2_1"].arc("A", "Y")
    tables = dict(arc.tables)
    tables[table] = tables[table] * scale
    checks = {c.entry: c for c in table_checks(
        compare_declared(tables, "negative_unate", _grid_points(arc.tables, arc.arc), REL_TOL, ABS_TOL), "A->Y", "")}
    assert checks[table].passed is passes
    assert all(c.passed for n, c in checks.items() if n != table)


def _failed(res, where=None) -> set[str]:
    return {c.entry for c in res.checks if not c.passed and (where is None or c.where == where)}


def test_planted_nand2_positive_unate_caught_by_value(planted):
    """Specification fault: NAND2 timing_sense set to positive_unate. The simulated output falls for a rising
    input, and the rise tables the declaration implies are out of tolerance."""
    res = planted("bw_nand2_1", "nand2_positive", lambda t: faults.set_timing_sense(
        t, "bw_nand2_1", "A", "Y", "positive_unate"))
    sense = next(c for c in res.checks if c.entry == "timing_sense" and c.where == "A->Y")
    assert (sense.liberty, sense.measured, sense.passed) == ("positive_unate", "negative_unate", False)
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= _failed(res, "A->Y")
    assert _failed(res, "B->Y") == set()


LIMITS = {"max_transition", "max_capacitance"}


@pytest.mark.parametrize("cell, fault, mutate, arc, where, caught", [
    ("bw_nor2_1", "table_x2", lambda t: faults.scale_table(t, "bw_nor2_1", "B", "Y", "cell_fall", 2.0),
     ("B", "Y"), "B->Y", {"cell_fall"}),
    ("bw_inv_1", "swap_rise_fall", lambda t: faults.swap_tables(t, "bw_inv_1", "A", "Y", "cell_rise", "cell_fall"),
     ("A", "Y"), "A->Y", {"cell_rise", "cell_fall"}),
    ("bw_buf_1", "max_cap_min", lambda t: faults.set_pin_attr(t, "bw_buf_1", "X", "max_capacitance", 0.0005),
     ("A", "X"), "X", {"max_capacitance"}),
    ("bw_inv_4", "max_tran_x2", lambda t: faults.set_pin_attr(t, "bw_inv_4", "A", "max_transition", 3.0),
     ("A", "Y"), "A", {"max_transition"}),
    ("bw_inv_1", "pin_caps_swapped", lambda t: faults.set_pin_attr(faults.set_pin_attr(
        t, "bw_inv_1", "A", "rise_capacitance", faults.pin_attr(t, "bw_inv_1", "A", "fall_capacitance")),
        "bw_inv_1", "A", "fall_capacitance", faults.pin_attr(t, "bw_inv_1", "A", "rise_capacitance")),
     ("A", "Y"), "A", {"rise_capacitance", "fall_capacitance"}),
    ("bw_inv_2", "capacitance_x2", lambda t: faults.set_pin_attr(
        t, "bw_inv_2", "A", "capacitance", 2 * faults.pin_attr(t, "bw_inv_2", "A", "capacitance")),
     ("A", "Y"), "A", {"capacitance"}),
])
def test_planted_liberty_faults_caught_on_their_entry(planted, cell, fault, mutate, arc, where, caught):
    """Each fault fails its own entry; anything else that fails is on the same arc or its pins, and is a
    limit (the limits are checked by ngspice along them, against the arc's tables)."""
    res = planted(cell, fault, mutate)
    bad = {(c.where, c.entry) for c in res.checks if not c.passed}
    assert {(where, e) for e in caught} <= bad
    on_arc = {f"{arc[0]}->{arc[1]}", *arc}
    assert all(w in on_arc and (e in caught or e in LIMITS) for w, e in bad), bad


PIN_CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")


@pytest.mark.parametrize("attr, value, caught", [
    ("capacitive_load_unit", "1, ff", {*(("A->Y", t) for t in TABLES), *(("A", c) for c in PIN_CAPS)}),
    ("time_unit", '"1ps"', {("A->Y", t) for t in TABLES}),
], ids=["cap_pf_to_ff", "time_ns_to_ps"])
def test_planted_liberty_unit_x1000_caught_by_value(planted, attr, value, caught):
    """A library unit off by 1000 on bw_inv_1: every table of A->Y (and, for the capacitance unit,
    every capacitance of pin A) is a value out of tolerance, by at least 10 tolerances; verify runs to
    the end (the output moved as declared in every run), and anything else that fails is a limit of
    the arc's pins.

    Measured: capacitance unit pf -> ff, tables of A->Y 285 (cell_fall) to 915 (rise_transition)
    tolerances, capacitances of A 19.98, limits 990; time unit ns -> ps, every table of A->Y and the
    limits 19.98, capacitances of A pass. A value that reads too small by a factor f is
    (1 - 1/f) / 0.05 tolerances off, at most 20: the bound of 10 is a factor of 2.
    """
    res = planted("bw_inv_1", f"{attr}_x1000", lambda t: faults.set_library_unit(t, attr, value))
    checks = {(c.where, c.entry): c for c in res.checks}
    assert checks[("A->Y", "timing_sense")].passed
    hit = [checks[k] for k in sorted(caught)]
    assert all(not c.passed and c.ratio is not None and c.ratio > 1.0 for c in hit), hit
    assert min(c.ratio for c in hit) >= 10.0, hit
    bad = {k for k, c in checks.items() if not c.passed}
    assert all(k in caught or (k[0] in {"A", "Y"} and k[1] in LIMITS) for k in bad), bad


def test_set_library_unit_replaces_the_library_attribute():
    """The library's own time_unit (simple) and capacitive_load_unit (complex) get the new text; a
    cell's attribute of the same name is left alone; an absent attribute is an error naming it."""
    text = ('library (x) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
            '  cell (c) {\n    time_unit : "1ns";\n  }\n}\n')
    assert faults.set_library_unit(text, "time_unit", '"1ps"') == text.replace('"1ns"', '"1ps"', 1)
    assert faults.set_library_unit(text, "capacitive_load_unit", "1, ff") == text.replace("(1, pf)", "(1, ff)")
    with pytest.raises(BenchwireError, match="voltage_unit"):
        faults.set_library_unit(text, "voltage_unit", '"1V"')


def test_planted_fault_long_pulldown_caught_on_fall_arc(kit, root, library, tmp_path):
    """Specification fault: INV_1 pull-down length doubled in a copy of its netlist, simulated with a model
    subset of the test's own that keeps the doubled length's bins (benchwire's keeps only the drawn
    sizes', so the copy does not even load there): cell_fall and fall_transition of bw_inv_1's tables
    leave tolerance."""
    good = read_arc_tables(library[1], "bw_inv_1", "A", "Y")
    rc = BW_INV_1.netlist(root, "rc")
    faulty = tmp_path / "bw_inv_1.longn.spice"
    faulty.write_text(faults.scale_length(rc.read_text(), "sky130_fd_pr__nfet_01v8", 2.0))
    _, cond = conditions(kit)
    pts = held_out_points(good["index_1"], good["index_2"], 12)
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        direct_points(BW_INV_1, BW_INV_1.arcs[0], faulty, cond, pts[:1])
    longer = dataclasses.replace(cond, models=faults.scaled_length_models(kit, 2.0, cond.models.corner))
    measured = direct_points(BW_INV_1, BW_INV_1.arcs[0], faulty, longer, pts)
    worst = worst_by_table(compare_tables(good, measured))
    assert worst["cell_fall"].ratio > 1.0
    assert worst["fall_transition"].ratio > 1.0
