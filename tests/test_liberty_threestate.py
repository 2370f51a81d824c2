"""Liberty of cell set II written and read back: the MUX2's two S groups by their when, the tri-state
buffer's three_state pin, enable and disable groups, the disable tables over the transition alone."""
from __future__ import annotations

import re

import numpy as np
import pytest

from benchwire.cells import BW_EBUFN_1, BW_MUX2_1
from benchwire.characterize.result import ArcResult, CellResult
from benchwire.liberty.header import LibertyError, read_header
from benchwire.liberty.reader import arc_selector, read_arc_tables, read_pin_attrs
from benchwire.liberty.writer import format_liberty, sdf_cond, write_liberty

I1 = np.geomspace(5e-12, 1.5e-9, 4)
I2 = np.geomspace(0.5e-15, 0.19e-12, 3)


def tables(k: float, one_d: bool = False) -> dict:
    """Tables whose every value differs (corners all unequal), scaled by ``k`` per arc."""
    base = k * (10e-12 + 0.4 * I1[:, None] + 4e3 * I2[None, :] + 1e-13 * np.arange(I2.size)[None, :])
    if one_d:
        return {"index_1": I1, "cell_rise": base[:, 0] * 0.5, "cell_fall": base[:, 0] * 0.3,
                "rise_transition": base[:, 0] * 0.7, "fall_transition": base[:, 0] * 0.9}
    return {"index_1": I1, "index_2": I2, "cell_rise": base * 1.3, "cell_fall": base,
            "rise_transition": base * 1.5, "fall_transition": base * 0.8}


def result(cell, one_d_of=()) -> CellResult:
    arcs = [ArcResult(a, tables(1.0 + 0.1 * k, a.label in one_d_of)) for k, a in enumerate(cell.arcs)]
    caps = {p.name: {"capacitance": 2.2e-15, "rise_capacitance": 2.3e-15, "fall_capacitance": 2.1e-15}
            for p in cell.inputs}
    return CellResult(cell, "synthetic", 5.0, caps, arcs, {"models": "m", "corner": "tt_025C_1v80"})


@pytest.fixture
def lib(kit, tmp_path):
    h = read_header(kit.hd_liberty())
    cells = [result(BW_MUX2_1), result(BW_EBUFN_1, ("TE_B->Z three_state_disable",))]
    return write_liberty(tmp_path / "x.lib", "x", h, cells, {}), cells


def test_every_group_reads_back_as_written(lib):
    path, cells = lib
    for res in cells:
        for a in res.arcs:
            back = read_arc_tables(path, res.cell.name, a.arc.related_pin, a.arc.pin, **arc_selector(a.arc))
            assert (back["timing_sense"], back["timing_type"], back["when"]) == (
                a.arc.timing_sense.value, a.arc.timing_type.value, a.arc.when)
            assert set(back) - {"timing_sense", "timing_type", "when"} == set(a.tables)
            for name, arr in a.tables.items():
                np.testing.assert_allclose(back[name], arr, rtol=1e-6, err_msg=f"{a.arc.label} {name}")


def test_three_state_declarations_and_the_disable_criterion_stated(lib):
    path, _ = lib
    text = path.read_text()
    assert read_pin_attrs(path, "bw_ebufn_1")["Z"]["three_state"] == "TE_B"
    assert re.search(r"lu_table_template \(bw_tr_4\) \{\s*variable_1 : input_net_transition;\s*index_1", text)
    dis = text[text.index("timing_type : three_state_disable"):]
    dis = dis[:re.search(r"^      \}$", dis, re.M).start()]
    assert all(f"{t} (bw_tr_4)" in dis for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    head = text[:text.index("library (")]
    from benchwire.characterize.tasks import DISABLE_FRACTION
    flat = " ".join(ln.lstrip(" *") for ln in head.splitlines())
    assert "three_state_disable" in flat and f"falling for the last time to {DISABLE_FRACTION:g} of its value" in flat


def test_mux2_select_groups_carry_when_and_sdf_cond(lib):
    path, _ = lib
    text = path.read_text()
    assert 'when : "!A0&A1";' in text and 'sdf_cond : "A0 == 1\'b0 && A1 == 1\'b1";' in text
    assert sdf_cond("A0&!A1") == "A0 == 1'b1 && A1 == 1'b0"


def test_a_one_d_table_with_a_wrong_count_is_refused(lib, tmp_path):
    path, _ = lib
    text = path.read_text()
    i = text.index("timing_type : three_state_disable")
    j = text.index("values (", i)
    k = text.index(");", j)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:j] + 'values ("1, 2, 3");' + text[k + 2:])
    with pytest.raises(LibertyError, match=r"bad.lib:\d+: .*3 values for a 4 table"):
        read_arc_tables(bad, "bw_ebufn_1", "TE_B", "Z", "three_state_disable")
