"""Entry checks as pure functions: sense from the simulated output, tables under the declared
sense, pin capacitances and limits, each with its just-past cases."""
from dataclasses import replace

import numpy as np
import pytest

from benchwire.characterize.tasks import ArcPoint, ArcTask, Supply
from benchwire.measure import Edge, Thresholds
from benchwire.spice.models import ModelSet
from benchwire.verify.compare import ABS_TOL, REL_TOL, Comparison
from benchwire.verify.entries import (PIN_CAP_TOL, check_limit, check_pin_caps, check_sense, compare_declared,
                                      implied_out_edge, observed_sense, table_checks, worst_by_entry)

VDD = 1.8
MODELS = ModelSet(include="models.lib", digest="x", corner="tt")


def point(in_edge: Edge, out_change: float, delay=100e-12, transition=80e-12, tr=50e-12, load=5e-15) -> ArcPoint:
    task = ArcTask(cell="c", netlist="n", related_pin="A", pin="Y", in_edge=in_edge,
                   out_edge=Edge.RISE if out_change > 0 else Edge.FALL, transition=tr, load=load,
                   supply=Supply(VDD, 25.0), thresholds=Thresholds(), models=MODELS)
    return ArcPoint(task=task, delay=delay, transition=transition, input_charge=0.0, out_change=out_change)


def test_observed_sense_from_output_direction():
    inverting = [point(Edge.RISE, -VDD), point(Edge.FALL, +VDD)]
    assert observed_sense(inverting, VDD) == "negative_unate"
    assert observed_sense([point(Edge.RISE, +VDD), point(Edge.FALL, -VDD)], VDD) == "positive_unate"
    assert observed_sense([point(Edge.RISE, -VDD), point(Edge.FALL, -VDD)], VDD) == "mixed"
    assert observed_sense([point(Edge.RISE, 0.3)], VDD) == "still"


def test_sense_check_fails_on_the_wrong_declaration():
    pts = [point(Edge.RISE, -VDD), point(Edge.FALL, +VDD)]
    assert check_sense("negative_unate", pts, VDD, "A->Y").passed
    bad = check_sense("positive_unate", pts, VDD, "A->Y")
    assert not bad.passed and bad.measured == "negative_unate"


def test_implied_edges():
    assert implied_out_edge("negative_unate", Edge.RISE) is Edge.FALL
    assert implied_out_edge("positive_unate", Edge.FALL) is Edge.FALL
    with pytest.raises(ValueError):
        implied_out_edge("non_unate", Edge.RISE)


def flat_tables(rise: float, fall: float, rise_tr: float, fall_tr: float) -> dict:
    i1, i2 = np.array([10e-12, 100e-12]), np.array([1e-15, 10e-15])
    one = np.ones((2, 2))
    return {"index_1": i1, "index_2": i2, "cell_rise": rise * one, "cell_fall": fall * one,
            "rise_transition": rise_tr * one, "fall_transition": fall_tr * one}


def test_wrong_sense_compares_with_the_other_edge_tables():
    """An inverting arc declared positive_unate: its falling output is looked up in cell_rise."""
    tables = flat_tables(rise=200e-12, fall=100e-12, rise_tr=160e-12, fall_tr=80e-12)
    pts = [point(Edge.RISE, -VDD, delay=100e-12, transition=80e-12),
           point(Edge.FALL, +VDD, delay=200e-12, transition=160e-12)]
    good = compare_declared(tables, "negative_unate", pts, REL_TOL, ABS_TOL)
    assert max(c.ratio for c in good) < 1e-9
    bad = table_checks(compare_declared(tables, "positive_unate", pts, REL_TOL, ABS_TOL), "A->Y", "x")
    assert {c.entry for c in bad if not c.passed} == {"cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition"}


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("scale, passes", [(1.055, False), (0.945, False), (1.045, True), (0.955, True)])
def test_table_gate_just_past_and_just_inside(table, scale, passes):
    """A 5 % gate: a value 5.5 % high or low fails, 4.5 % passes, for delay and slew, rise and fall
    (values well above 40 ps, where 5 % is more than the 2 ps floor)."""
    tables = flat_tables(rise=200e-12, fall=100e-12, rise_tr=160e-12, fall_tr=80e-12)
    tables[table] = tables[table] * scale
    pts = [point(Edge.RISE, -VDD, delay=100e-12, transition=80e-12),
           point(Edge.FALL, +VDD, delay=200e-12, transition=160e-12)]
    checks = {c.entry: c for c in table_checks(compare_declared(tables, "negative_unate", pts, REL_TOL, ABS_TOL),
                                               "A->Y", "x")}
    assert checks[table].passed is passes
    assert all(c.passed for n, c in checks.items() if n != table)


@pytest.mark.parametrize("value, passes", [(11.9e-12, True), (8.1e-12, True), (12.1e-12, False), (7.9e-12, False)])
def test_table_gate_floor_of_2ps(value, passes):
    """Below 40 ps the 2 ps floor governs: 10 ps measured allows 8..12 ps."""
    c = Comparison("cell_fall", 1e-12, 1e-15, 10e-12, value, max(REL_TOL * 10e-12, ABS_TOL))
    assert (c.ratio <= 1.0) is passes


MEASURED_CAPS = {"rise_capacitance": 2.2e-15, "fall_capacitance": 2.0e-15}


@pytest.mark.parametrize("key", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("scale, passes", [(1.055, False), (0.945, False), (1.045, True), (0.955, True)])
def test_pin_cap_gate_just_past_each_edge(key, scale, passes):
    declared = {**MEASURED_CAPS, "capacitance": 2.1e-15}
    declared[key] *= scale
    checks = {c.entry: c for c in check_pin_caps("A", declared, MEASURED_CAPS)}
    assert checks[key].passed is passes
    assert checks["capacitance"].passed


def test_pin_caps_swapped_or_doubled_fail():
    swapped = {"rise_capacitance": 2.0e-15, "fall_capacitance": 2.2e-15, "capacitance": 2.1e-15}
    assert {c.entry for c in check_pin_caps("A", swapped, MEASURED_CAPS) if not c.passed} == {
        "rise_capacitance", "fall_capacitance"}
    doubled = {k: 2 * v for k, v in {**MEASURED_CAPS, "capacitance": 2.1e-15}.items()}
    assert not any(c.passed for c in check_pin_caps("A", doubled, MEASURED_CAPS))
    assert PIN_CAP_TOL == 0.05


def test_limit_is_the_grid_edge_and_holds_in_ngspice():
    ok = [Comparison("cell_fall", 1.5e-9, 5e-15, 100e-12, 101e-12, 5e-12)]
    assert check_limit("max_capacitance", "Y", 0.19e-12, 0.19e-12, ok).passed
    assert not check_limit("max_capacitance", "Y", 0.5e-15, 0.19e-12, ok).passed    # min for max
    assert not check_limit("max_capacitance", "Y", 0.38e-12, 0.19e-12, ok).passed   # factor 2
    off = [Comparison("cell_fall", 1.5e-9, 5e-15, 100e-12, 110e-12, 5e-12)]
    assert not check_limit("max_transition", "A", 1.5e-9, 1.5e-9, off).passed       # tables fail there


def test_worst_by_entry_puts_a_failed_sense_first():
    pts = [point(Edge.RISE, -VDD)]
    checks = [check_sense("positive_unate", pts, VDD, "A->Y"), check_sense("negative_unate", pts, VDD, "B->Y")]
    assert worst_by_entry(checks)["timing_sense"].where == "A->Y"
    assert replace(checks[0], passed=True).passed
