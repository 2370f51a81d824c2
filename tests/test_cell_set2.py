"""Cell set II on the fresh library: the MUX2's worst side-input state kept, its select groups and the
tri-state buffer's enable arc telling their edges apart, and the two planted faults of the cell set
(rise and fall swapped on the enable arc, the select groups' senses exchanged) caught by values."""
from __future__ import annotations

import numpy as np
import pytest

from benchwire.cells import CELLS
from benchwire.verify.compare import tolerance
import faults

MUX, EBUFN = "bw_mux2_1", "bw_ebufn_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("label", ["A0->X", "A1->X"])
def test_mux2_data_tables_keep_the_slower_state(library, label):
    """Each data input runs both states of the other data input (the select fixed); every table is, knot
    by knot, the larger of the two states' own tables, and the report states which one that is."""
    res = next(a for a in library[0][MUX].arcs if a.arc.label == label)
    other, select = ("A1", 0) if label.startswith("A0") else ("A0", 1)
    for table in TABLES:
        edge = table.split("_")[1] if table.startswith("cell") else table.split("_")[0]
        mine = {k: v[table] for k, v in res.cases.items() if k.startswith(edge + " ")}
        assert sorted(mine) == [f"{edge} {other}={v} S={select}" for v in (0, 1)]
        np.testing.assert_array_equal(res.tables[table], np.maximum(*mine.values()))
        counts = res.worst_states[table]
        assert sum(counts.values()) == res.tables[table].size
        print(f"{label} {table}: worst state per knot {counts}")


def test_mux2_select_groups_differ(library):
    """S->X positive_unate (A0 = 0, A1 = 1) and negative_unate (A0 = 1, A1 = 0), each from its own runs:
    the output edges they drive through differ by more than the tolerance somewhere."""
    res = library[0][MUX]
    pos, neg = res.arc("S", "X", "positive_unate").tables, res.arc("S", "X", "negative_unate").tables
    ratio = np.abs(pos["cell_rise"] - neg["cell_rise"]) / np.vectorize(tolerance)(neg["cell_rise"])
    assert ratio.max() > 1.0


def test_enable_rise_and_fall_differ_beyond_tolerance(library):
    """The enable arc's Z->1 and Z->0 delays differ by more than the tolerance somewhere in the grid, so a
    swap of the two is a value out of tolerance (where: printed)."""
    tab = library[0][EBUFN].arc("TE_B", "Z", "three_state_enable").tables
    rise, fall = tab["cell_rise"], tab["cell_fall"]
    ratio = np.abs(rise - fall) / np.maximum(np.vectorize(tolerance)(rise), np.vectorize(tolerance)(fall))
    i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    print(f"enable rise vs fall: {ratio.max():.1f} tolerances at {tab['index_1'][i]:.3g} s, {tab['index_2'][j]:.3g} F")
    assert ratio.max() > 2.0 and (ratio > 1.0).mean() > 0.5


def _bad(res) -> set[tuple[str, str]]:
    return {(c.where, c.entry) for c in res.checks if not c.passed}


def test_planted_enable_rise_fall_swapped_caught_by_value(planted):
    """Specification fault: rise and fall swapped on the tri-state enable arc, in a copy of the Liberty.
    Both delay tables of that arc are out of tolerance against direct runs; the disable and data arcs
    pass."""
    res = planted(EBUFN, "enable_swap", lambda t: faults.swap_tables(
        t, EBUFN, "TE_B", "Z", "cell_rise", "cell_fall", "three_state_enable"))
    bad = _bad(res)
    where = "TE_B->Z three_state_enable"
    assert {(where, "cell_rise"), (where, "cell_fall")} <= bad
    assert all(w in (where, "TE_B", "Z") for w, _ in bad), bad
    worst = {c.entry: c.ratio for c in res.checks if c.where == where and c.entry in ("cell_rise", "cell_fall")}
    print(f"enable swap: {worst}")


def test_planted_select_senses_exchanged_caught_by_value(planted):
    """The two S->X groups of the MUX2 with their senses exchanged (each keeps its when and tables): each
    group's declared sense is not what its runs (in its when state) show, and its tables, looked up by
    the declared sense, are out of tolerance."""
    res = planted(MUX, "select_senses", lambda t: faults.exchange_senses(t, MUX, "S", "X"))
    bad = _bad(res)
    for group in ("positive_unate", "negative_unate"):
        where = f"S->X {group}"
        assert (where, "timing_sense") in bad
        assert {(where, "cell_rise"), (where, "cell_fall")} <= bad
    assert all(w.startswith("S->X") or w in ("S", "X") for w, _ in bad), bad
