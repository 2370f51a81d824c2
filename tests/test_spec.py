"""Every bar and constant the project applies, against the spec's own values: the kit's Liberty
header for units, trip points, derate, conditions and limits, and the specification's wording
for the acceptance bars. No bar or constant can drift without this test failing."""
import re
from pathlib import Path

import pytest

from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS
from benchwire.liberty.header import read_header
from benchwire.liberty.reader import read_arc_tables, read_pin_attrs
from benchwire.liberty.stage import liberty_path
from benchwire.ring.stage import TOLERANCE as RING_TOL
from benchwire.verify.compare import ABS_TOL, REL_TOL
from benchwire.verify.peer import PEER_BARS

SPECIFICATION = Path(__file__).resolve().parents[2] / "shared" / "MISSION.md"


@pytest.fixture(scope="module")
def specification() -> str:
    return " ".join(SPECIFICATION.read_text().split())


def _pct(text: str, pattern: str) -> list[float]:
    m = re.search(pattern, text)
    assert m, f"the specification no longer says {pattern!r}"
    return [float(g) / 100 for g in m.groups()]


def test_held_out_bar_is_the_specifications(specification):
    (rel,) = _pct(specification, r"grid points the tables never used: worst error (\d+)% or 2 ps")
    assert (REL_TOL, ABS_TOL) == (rel, 2e-12)
    assert re.search(r"worst error, not the median, is at most 5% or 2 ps, whichever is larger", specification)


def test_peer_bars_are_the_specifications(specification):
    rc, plain = _pct(specification, r"Median at most (\d+)% extracted, (\d+)% plain")
    assert PEER_BARS == {"extracted": rc, "plain": plain}


def test_ring_bar_is_the_specifications(specification):
    (ring,) = _pct(specification, r"OpenSTA ring prediction against the ngspice ring: within (\d+)%")
    assert RING_TOL == ring


def test_path_bar_is_the_specifications(specification):
    from benchwire.path.stage import TOLERANCE as PATH_TOL

    (path,) = _pct(specification, r"and (\d+)% over whole timed paths")
    assert PATH_TOL == path


def test_written_header_equals_kit_header(kit, root):
    ours, theirs = read_header(liberty_path(root, "sky130A")), read_header(kit.hd_liberty())
    for field in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                  "capacitive_load_unit", "thresholds", "operating_conditions", "voltage_map", "nom_process",
                  "nom_temperature", "nom_voltage", "default_max_transition", "delay_model"):
        assert getattr(ours, field) == getattr(theirs, field), field


def test_kit_header_values_are_the_expected_ones(kit):
    """The constants themselves, so a changed kit file is noticed, not silently followed."""
    h = read_header(kit.hd_liberty())
    th = h.thresholds
    assert (th.input_rise, th.input_fall, th.output_rise, th.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert (th.slew_lower_rise, th.slew_upper_rise, th.slew_lower_fall, th.slew_upper_fall) == (0.2, 0.8, 0.2, 0.8)
    assert th.slew_derate == 1.0
    assert (h.time_unit, h.capacitive_load_unit) == ("1ns", (1.0, "pf"))
    oc = h.operating_conditions
    assert (oc.voltage, oc.temperature, oc.process) == (1.8, 25.0, 1.0)
    assert h.default_max_transition == 1.5


def test_measurements_use_the_kit_trip_points_and_conditions(kit):
    h, cond = conditions(kit)
    assert cond.thresholds == h.thresholds
    assert (cond.supply.vdd, cond.supply.temp) == (h.operating_conditions.voltage, h.operating_conditions.temperature)


def test_limits_are_the_grid_edges_and_the_kit_default(kit, root):
    """max_transition is the kit's default_max_transition and the grid's last transition; max_capacitance
    the grid's last load."""
    h = read_header(kit.hd_liberty())
    assert DEFAULT_TRANSITIONS[-1] == pytest.approx(h.default_max_transition * h.time_scale)
    lib = liberty_path(root, "sky130A")
    attrs = read_pin_attrs(lib, "bw_inv_1")
    assert attrs["A"]["max_transition"] == pytest.approx(DEFAULT_TRANSITIONS[-1])
    assert attrs["Y"]["max_capacitance"] == pytest.approx(DEFAULT_LOADS[-1])
    t = read_arc_tables(lib, "bw_inv_1", "A", "Y")
    assert t["index_1"][-1] == pytest.approx(DEFAULT_TRANSITIONS[-1])


def test_path_constraints_are_written_in_the_librarys_units(root, tmp_path):
    """The SDC of the whole-path check: 50 ps and 10 fF become 0.05 (ns) and 0.01 (pF) for OpenSTA."""
    from benchwire.path.predict import sta_path
    from benchwire.path.stage import IN_TRANSITION, OUT_LOAD

    assert (IN_TRANSITION, OUT_LOAD) == (50e-12, 10e-15)
    sta_path(liberty_path(root, "sky130A"), tmp_path, IN_TRANSITION, OUT_LOAD)
    script = (tmp_path / "path.tcl").read_text()
    assert re.search(r"^set_input_transition 0\.05 \[get_ports", script, re.M)
    assert re.search(r"^set_load 0\.01 \[get_ports", script, re.M)


def test_symmetry_bench_is_the_specifications(specification):
    """Harmonic amplitudes, Gummel window and the table acceptance, as the specification words them."""
    from benchwire.symmetry import bench, measure

    m = re.search(r"A = (\d+), (\d+), \.\.\. (\d+) mV", specification)
    assert m, "the specification no longer gives the harmonic amplitudes"
    first, second, last = (int(g) / 1000 for g in m.groups())
    step = second - first
    want = tuple(round(first + step * k, 3) for k in range(int(round((last - first) / step)) + 1))
    assert bench.AMPLITUDES == want
    m = re.search(r"Vx from -(\d+) to \+(\d+) mV", specification)
    assert m and bench.VX_MAX == int(m.group(1)) / 1000 == int(m.group(2)) / 1000
    m = re.search(r"harmonic slopes 1, 2 and 3, each within ([\d.]+)\. \|d2Id/dVx2\| at Vx = 0 at most (\d+)% "
                  r"of its maximum over the window", specification)
    assert m, "the specification no longer words the table acceptance"
    assert measure.EXPECTED_SLOPES == (1.0, 2.0, 3.0)
    assert measure.SLOPE_TOLERANCE == float(m.group(1))
    assert measure.GUMMEL_LIMIT == int(m.group(2)) / 100
    assert re.search(r"BSIM4 3rd-harmonic slope 2, surface-potential model 3", specification)
