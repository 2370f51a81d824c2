"""One strict expected failure per row of PENDING.md that is not a peer median: each fails (XPASS) once
its part of the specification lands or its figure is met, so that no row outlives its item.

Parts not built are checked by what a user would see when they land: a cell in the library, a stage
on the command line, a report with its figure, a corner or kit the command line accepts.
"""
from __future__ import annotations

import csv
import json
import re

import pytest

from benchwire.cli import STAGES
from benchwire.scope import check_corner, check_kit, check_temperature
from conftest import pending_figure

#: The specification: the ring predictor's cells, lengths; the solver's and OpenSTA's ring bars.
RING_CELLS = ("bw_inv_1", "bw_nand2_1", "bw_mux2_1")
RING_STAGES = (5, 11)
SOLVER_RING_BAR = 0.05
STA_RING_BAR = 0.10
#: The specification: Magic RC against hand RC, per layer.
HAND_RC_BAR = 0.10
WIRE_LAYERS = ("li1", "met1", "met2")


# ------------------------------------------------------------------ cells and faults not built


@pytest.mark.xfail(strict=True, reason="PENDING.md row fault-wire-c-x1000")
def test_wire_c_x1000_is_planted(root):
    """The fault lands with its own test, named for it (the test itself must catch it by a value)."""
    names = [m.group(1) for p in (root / "tests").glob("test_*.py")
             for m in re.finditer(r"^def (test_planted_wire_c_x1000\w*)", p.read_text(), re.M)]
    assert names


# ------------------------------------------------------------------ wires


@pytest.mark.xfail(strict=True, reason="PENDING.md row wires-spef")
def test_wires_are_drawn_and_extracted_to_spef(root):
    assert "wires" in STAGES
    spefs = sorted((root / "wires" / "sky130A").rglob("*.spef"))
    assert len(spefs) >= 18
    assert all(any(layer in p.name for p in spefs) for layer in WIRE_LAYERS)


@pytest.mark.xfail(strict=True, reason="PENDING.md row wires-hand-rc")
def test_magic_rc_against_hand_rc_per_layer(root):
    with open(root / "reports" / "wires.tsv", newline="") as fh:
        rows = list(csv.DictReader(fh, delimiter="\t"))
    assert {r["layer"] for r in rows} >= set(WIRE_LAYERS)
    for r in rows:
        assert abs(float(r["r_magic_ohm"]) / float(r["r_hand_ohm"]) - 1) <= HAND_RC_BAR, r["name"]
        assert abs(float(r["c_magic_ff"]) / float(r["c_hand_ff"]) - 1) <= HAND_RC_BAR, r["name"]
    assert (root / "reports" / "wires.png").is_file()


@pytest.mark.xfail(strict=True, reason="PENDING.md row wires-elmore-pi")
def test_elmore_and_pi_against_ngspice_are_reported(root):
    text = (root / "reports" / "wires.md").read_text()
    assert "Elmore" in text and re.search(r"\bpi\b", text)


# ------------------------------------------------------------------ solver and rings


@pytest.mark.xfail(strict=True, reason="PENDING.md row solver-cells")
def test_solver_against_ngspice_on_cell_and_wire_decks(root):
    assert "solve" in STAGES
    assert (root / "reports" / "solver.md").is_file()


@pytest.mark.xfail(strict=True, reason="PENDING.md row solver-tables")
def test_solver_tables_on_the_symmetry_bench(root):
    """The tables the solver runs on (currents and charges) pass the bench: lands with the solver."""
    assert "solve" in STAGES
    assert "charge" in (root / "reports" / "symmetry.md").read_text()


def _rings(root) -> list[dict]:
    return json.loads((root / "reports" / "ring.json").read_text())["rings"]


@pytest.mark.xfail(strict=True, reason="PENDING.md row solver-ring")
def test_solver_ring_frequency_within_5_percent(root):
    rings = _rings(root)
    solver = [r for r in rings if "f_solver_hz" in r]
    assert solver and len(solver) == len(rings)
    assert all(abs(r["f_solver_hz"] / r["f_ngspice_hz"] - 1) <= SOLVER_RING_BAR for r in solver)


@pytest.mark.xfail(strict=True, reason="PENDING.md row ring-predictor")
def test_ring_predictor_covers_the_specifications_rings(root):
    rings = _rings(root)
    have = {(r["cell"], r["stages"]) for r in rings}
    assert {(c, n) for c in RING_CELLS for n in RING_STAGES} <= have
    assert any(r.get("wire") for r in rings)
    assert all(abs(r["f_sta_hz"] / r["f_ngspice_hz"] - 1) <= STA_RING_BAR for r in rings)


# ------------------------------------------------------------------ next release


@pytest.mark.xfail(strict=True, reason="PENDING.md row corners-ss-ff")
def test_ss_and_ff_corners_are_built():
    check_corner("ss")
    check_corner("ff")


@pytest.mark.xfail(strict=True, reason="PENDING.md row temp-sweep")
def test_temperature_sweep_is_built():
    for t in ("-40", "85", "125"):
        check_temperature(t)


@pytest.mark.xfail(strict=True, reason="PENDING.md row port-ihp-sg13g2")
def test_ihp_sg13g2_port_is_built():
    check_kit("ihp-sg13g2")
