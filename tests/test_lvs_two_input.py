"""netgen LVS of the two-input cells (bw_nand2_1, bw_nor2_1): committed schematics match, planted faults fail."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from benchwire.extract.magic_extract import read_netlist
from benchwire.lvs.netgen import run_lvs

CASES = Path(__file__).parent / "cases" / "lvs"

#: Ports of both cells, in sky130_fd_sc_hd order.
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def layout(root: Path, cell: str) -> Path:
    """The committed plain extracted netlist of ``cell`` (the layout side)."""
    return root / "cells" / "sky130A" / cell / f"{cell}.spice"


def lvs(kit, root: Path, cell: str, schematic: Path):
    return run_lvs(kit, layout(root, cell), schematic, cell)


@pytest.mark.parametrize("cell", ["bw_nand2_1", "bw_nor2_1"])
def test_committed_schematic_matches(kit, root, cell):
    r = lvs(kit, root, cell, root / "cells" / "sky130A" / cell / f"{cell}.sch.spice")
    assert r.ok, r.reasons()
    assert r.final == "Circuits match uniquely."
    assert r.property_errors == () and r.pin_errors == () and r.mismatches == ()


@pytest.mark.parametrize("cell, n_w, p_w", [
    # (nfet W per device, pfet W per device), um: the kit's drive-1 sizes, one device each
    ("bw_nand2_1", [0.65] * 2, [1.0] * 2),
    ("bw_nor2_1", [0.65] * 2, [1.0] * 2),
])
def test_layout_side_devices(root, cell, n_w, p_w):
    net = read_netlist(layout(root, cell), cell)
    assert net.ports == PORTS
    nfets = sorted(d.w_um for d in net.devices if d.model == "sky130_fd_pr__nfet_01v8")
    pfets = sorted(d.w_um for d in net.devices if d.model == "sky130_fd_pr__pfet_01v8_hvt")
    assert nfets == pytest.approx(n_w) and pfets == pytest.approx(p_w)
    assert all(d.l_um == pytest.approx(0.15) for d in net.devices)
    assert not re.search(r"\b(nf|m)=", layout(root, cell).read_text())


@pytest.mark.parametrize("cell, case", [
    ("bw_nand2_1", "nand2_swapped_stack"),
    ("bw_nor2_1", "nor2_swapped_stack"),
])
def test_swapped_stack_fails_pin_matching(kit, root, cell, case):
    # The other input at the output end of the series stack: the graph is the
    # committed one with A and B exchanged (the parallel pair is symmetric), so
    # netgen matches the devices and then fails on the pins.
    r = lvs(kit, root, cell, CASES / f"{case}.sch.spice")
    assert not r.ok and not r.unique
    assert r.final == "Top level cell failed pin matching."
    swapped = [p for p in r.pin_errors if "**Mismatch**" in p]
    assert len(swapped) == 2
    assert {tuple(s.split()[0:2]) for s in swapped} == {("A", "|B"), ("B", "|A")}


def test_nand2_wrong_width_is_a_property_error(kit, root):
    r = lvs(kit, root, "bw_nand2_1", CASES / "nand2_wrong_w.sch.spice")
    assert r.unique and not r.ok
    assert len(r.property_errors) == 1
    err = r.property_errors[0]
    assert "circuit1: 0.65" in err and "circuit2: 0.585" in err and "delta=10.5%" in err


def test_nand2_width_just_past_tolerance_fails(kit, root):
    r = lvs(kit, root, "bw_nand2_1", CASES / "nand2_w_past_tol.sch.spice")
    assert r.unique and not r.ok
    assert len(r.property_errors) == 1
    assert "circuit2: 0.642" in r.property_errors[0] and "cutoff=1%" in r.property_errors[0]


def test_nand2_width_just_inside_tolerance_matches(kit, root):
    r = lvs(kit, root, "bw_nand2_1", CASES / "nand2_w_inside_tol.sch.spice")
    assert r.ok, r.reasons()
    assert r.final == "Circuits match uniquely."


@pytest.mark.parametrize("cell, case, lost", [
    ("bw_nand2_1", "nand2_parallel_pulldown", "VGND"),
    ("bw_nor2_1", "nor2_parallel_stack", "VPWR"),
])
def test_parallel_stack_fails_topology(kit, root, cell, case, lost):
    # The series stack drawn in parallel: same devices, no middle node, so the
    # schematic has 7 nets against the layout's 8 and the rail the stack ends on
    # (now one end of both devices) matches no net of the layout.
    r = lvs(kit, root, cell, CASES / f"{case}.sch.spice")
    assert not r.ok and not r.unique
    assert r.final == "Netlists do not match."
    assert any(m.startswith("Number of nets: 8 **Mismatch**") and "Number of nets: 7" in m
               for m in r.mismatches), r.mismatches
    assert any(m.startswith(f"Net: {lost} ") and "(no matching net)" in m for m in r.mismatches), r.mismatches
