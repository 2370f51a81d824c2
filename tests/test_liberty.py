"""Liberty header reading, writing and reading back."""
from pathlib import Path

import numpy as np
import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize.result import ArcResult, CellResult
from benchwire.fsutil import write_atomic
from benchwire.liberty.header import LibertyError, read_header, unit_scale
from benchwire.liberty.reader import read_arc_tables, read_pin_caps
from benchwire.liberty.writer import format_liberty, write_liberty

CASES = Path(__file__).parent / "cases" / "liberty"


def synthetic_result() -> CellResult:
    i1 = np.geomspace(5e-12, 1.5e-9, 4)
    i2 = np.geomspace(0.5e-15, 0.19e-12, 3)
    base = 10e-12 + 0.4 * i1[:, None] + 4e3 * i2[None, :]
    tables = {"index_1": i1, "index_2": i2, "cell_rise": base * 1.3, "cell_fall": base,
              "rise_transition": base * 1.5, "fall_transition": base * 0.8}
    caps = {"A": {"capacitance": 2.2e-15, "rise_capacitance": 2.3e-15, "fall_capacitance": 2.1e-15}}
    return CellResult(BW_INV_1, "synthetic", 3.7536, caps, [ArcResult(BW_INV_1.arcs[0], tables)],
                      {"models": "synthetic", "corner": "tt_025C_1v80", "simulator": "none"})


def test_kit_header_values(kit):
    h = read_header(kit.hd_liberty())
    assert h.time_scale == 1e-9 and h.cap_scale == 1e-12
    assert (h.thresholds.slew_lower_rise, h.thresholds.slew_upper_fall) == (0.2, 0.8)
    assert h.operating_conditions.temperature == 25.0 and h.operating_conditions.voltage == 1.8
    assert ("VPWR", 1.8) in h.voltage_map


def test_written_header_matches_kit_header(kit, tmp_path):
    h = read_header(kit.hd_liberty())
    out = write_liberty(tmp_path / "x.lib", "x", h, [synthetic_result()], {"models": "m"})
    back = read_header(out)
    for field in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit", "capacitive_load_unit", "thresholds",
                  "operating_conditions", "voltage_map", "nom_process", "nom_temperature",
                  "nom_voltage", "default_max_transition", "delay_model"):
        assert getattr(back, field) == getattr(h, field), field


def test_tables_round_trip_in_si(kit, tmp_path):
    h = read_header(kit.hd_liberty())
    res = synthetic_result()
    out = write_liberty(tmp_path / "x.lib", "x", h, [res], {})
    back = read_arc_tables(out, "bw_inv_1", "A", "Y")
    for name, arr in res.arcs[0].tables.items():
        np.testing.assert_allclose(back[name], arr, rtol=1e-6)
    assert back["timing_sense"] == "negative_unate"
    caps = read_pin_caps(out, "bw_inv_1")["A"]
    assert caps["rise_capacitance"] == pytest.approx(2.3e-15)


def test_cell_conventions_present(kit):
    text = format_liberty("x", read_header(kit.hd_liberty()), [synthetic_result()], {})
    for needle in ('function : "(!A)"', "timing_sense : negative_unate", "timing_type : combinational",
                   "pg_pin (VPWR)", "pg_type : primary_power", "related_power_pin : VPWR",
                   "related_ground_pin : VGND", 'related_pin : "A"', "cell_rise (", "fall_transition ("):
        assert needle in text, needle


def test_malformed_liberty_error_names_file():
    bad = CASES / "malformed.lib"
    with pytest.raises(LibertyError, match="malformed.lib"):
        read_header(bad)


def test_unknown_unit_is_an_error():
    with pytest.raises(LibertyError):
        unit_scale("1parsec")


def test_atomic_write_keeps_old_file_on_failure(tmp_path):
    target = tmp_path / "keep.lib"
    target.write_text("old")

    with pytest.raises(TypeError):
        write_atomic(target, 12345)  # not text: the write fails
    assert target.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["keep.lib"]
