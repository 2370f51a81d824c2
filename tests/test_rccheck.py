"""The RC netlist (the one simulated) against the schematic: committed cells equal, planted faults named."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import pytest

from benchwire.cells import CELLS, get_cell
from benchwire.characterize.flow import characterize_cells
from benchwire.errors import BenchwireError, CheckError
from benchwire.lvs import stage
from benchwire.lvs.rccheck import (RcCheck, RcMismatchError, RcNetlistError, check_cell_rc, check_rc_netlist,
                                   read_subckt, require_rc_matches)
from conftest import run_to_end

ROOT = Path(__file__).resolve().parents[1]
INV = "bw_inv_1"
PORTS = "A VGND VNB VPB VPWR Y"


def folder(root: Path, cell: str) -> Path:
    return root / "cells" / "sky130A" / cell


def rc(root: Path, cell: str) -> Path:
    return folder(root, cell) / f"{cell}.rc.spice"


def sch(cell: str) -> Path:
    return folder(ROOT, cell) / f"{cell}.sch.spice"


def planted(tmp_path: Path, cell: str, old: str, new: str, count: int = 1) -> Path:
    """A copy of the committed ``.rc.spice`` of ``cell`` with ``old`` replaced by ``new`` (``count`` times)."""
    text = rc(ROOT, cell).read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {cell}.rc.spice"
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / f"{cell}.rc.spice"
    path.write_text(text.replace(old, new))
    return path


def check(path: Path, cell: str) -> RcCheck:
    return check_rc_netlist(cell, path, sch(cell))


# --- committed cells ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(CELLS))
def test_committed_rc_netlist_equals_schematic(kit, cell):
    res = check(rc(ROOT, cell), cell)
    assert res.ok and res.mismatches == ()
    sch_lines = [ln for ln in sch(cell).read_text().splitlines() if ln.startswith("X")]
    rc_caps = [ln for ln in rc(ROOT, cell).read_text().splitlines() if ln.startswith("C")]
    assert res.devices == len(sch_lines) and res.parasitics == len(rc_caps) > 0
    # every signal pin and the four power pins, counted by hand
    assert res.ports == {"bw_nand2_1": 7, "bw_nor2_1": 7, "bw_mux2_1": 8, "bw_ebufn_1": 7}.get(cell, 6)
    verdict = require_rc_matches(kit, get_cell(cell), ROOT)
    assert verdict.schematic == res and verdict.layout.ok and verdict.mismatches == ()


def test_real_extraction_swaps_drain_source_and_renames_nets():
    """bw_nand2_1 as Magic wrote it: D/S swapped and an internal net a_*# where the schematic has n1."""
    ext = read_subckt(rc(ROOT, "bw_nand2_1"), "bw_nand2_1")
    ref = read_subckt(sch("bw_nand2_1"), "bw_nand2_1")
    assert ("VPWR", "A", "Y", "VPB") in [d.nodes for d in ext.devices]
    assert ("VPWR", "A", "Y", "VPB") not in [d.nodes for d in ref.devices]
    assert {n for d in ext.devices for n in d.nodes} - set(ext.ports) == {"a_111_47#"}
    assert {n for d in ref.devices for n in d.nodes} - set(ref.ports) == {"n1"}
    assert check(rc(ROOT, "bw_nand2_1"), "bw_nand2_1").ok


def test_every_drain_source_swapped_and_nets_renamed_passes(tmp_path):
    text = rc(ROOT, "bw_nor2_1").read_text()
    swapped = re.sub(r"^(X\d+) (\S+) (\S+) (\S+) ", r"\1 \4 \3 \2 ", text, flags=re.M)
    swapped = swapped.replace("a_111_297#", "zz_net")
    assert swapped != text and "zz_net" in swapped
    path = tmp_path / "bw_nor2_1.rc.spice"
    path.write_text(swapped)
    assert check(path, "bw_nor2_1").mismatches == ()


def test_schematic_comparison_leaves_capacitors_to_the_layout_comparison(kit, tmp_path):
    text = rc(ROOT, INV).read_text()
    bare = tmp_path / "bare" / f"{INV}.rc.spice"
    bare.parent.mkdir()
    bare.write_text("".join(ln for ln in text.splitlines(keepends=True) if not ln.startswith("C")))
    more = planted(tmp_path, INV, "C0 A VGND", "C99 A Y 50f\nC0 A VGND")
    assert check(bare, INV).ok and check(bare, INV).parasitics == 0
    assert check(more, INV).ok and check(more, INV).parasitics == 16
    for path in (bare, more):
        verdict = check_cell_rc(kit, get_cell(INV), ROOT, path)
        assert verdict.schematic.ok and not verdict.layout.ok and not verdict.ok
    assert len(check_cell_rc(kit, get_cell(INV), ROOT, bare).layout.mismatches) == 6 + 15  # every net and pair
    # hand sums of bw_inv_1.rc.spice: A 48.22 + 141.77 + 51.93 + 47.09 + 36.35 aF,
    # Y 36.35 + 72.78 + 99.72 + 25.79 + 94.41 aF
    ref, tol = f"the fresh extraction of {INV}.mag", "tolerance \u00b10.005 aF"
    assert check_cell_rc(kit, get_cell(INV), ROOT, more).layout.mismatches == (
        f"{INV}.rc.spice: net A total C 50325.3600 aF, {ref} 325.3600 aF (difference +50000.0000 aF), {tol}",
        f"{INV}.rc.spice: net Y total C 50329.0500 aF, {ref} 329.0500 aF (difference +50000.0000 aF), {tol}",
        f"{INV}.rc.spice: capacitor A-Y 50036.3500 aF, {ref} 36.3500 aF (difference +50000.0000 aF), {tol}")


def test_width_within_tolerance_passes_and_just_outside_fails(tmp_path):
    inside = planted(tmp_path / "in", INV, "w=1 l=0.15", "w=1.0000009 l=0.15")
    assert check(inside, INV).ok
    outside = planted(tmp_path / "out", INV, "w=1 l=0.15", "w=1.000002 l=0.15")
    assert check(outside, INV).mismatches == (
        f"X1 sky130_fd_pr__pfet_01v8_hvt w=1.000002 in {INV}.rc.spice, schematic XMP has w=1.0",)


# --- planted faults -------------------------------------------------------------------------------

PFET, NFET = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"

FAULTS = {
    "pfet W halved": (INV, "w=1 l=0.15", "w=0.5 l=0.15",
                      f"X1 {PFET} w=0.5 in bw_inv_1.rc.spice, schematic XMP has w=1.0"),
    "nfet L changed": (INV, "w=0.65 l=0.15", "w=0.65 l=0.18",
                       f"X0 {NFET} l=0.18 in bw_inv_1.rc.spice, schematic XMN has l=0.15"),
    "nf changed": (INV, "w=0.65 l=0.15", "w=0.65 l=0.15 nf=2",
                   f"X0 {NFET} nf=2 in bw_inv_1.rc.spice, schematic XMN has nf=1"),
    "m changed": (INV, "w=1 l=0.15", "w=1 l=0.15 m=2",
                  f"X1 {PFET} m=2 in bw_inv_1.rc.spice, schematic XMP has m=1"),
    "other parameter added": (INV, "w=1 l=0.15", "w=1 l=0.15 mult=2",
                              f"X1 {PFET} mult=2 in bw_inv_1.rc.spice, schematic XMP has no mult"),
    "gate moved": ("bw_nand2_1", "X1 Y A a_111_47#", "X1 Y B a_111_47#",
                   f"X1 {NFET} gate=B in bw_nand2_1.rc.spice, schematic XMN1 has gate=A"),
    "drain moved to a port": (INV, "X1 Y A VPWR VPB", "X1 Y A VGND VPB",
                              f"X1 {PFET} d/s=Y,VGND in bw_inv_1.rc.spice, schematic XMP has d/s=Y,VPWR"),
    "source moved to a new net": ("bw_nand2_1", "X2 a_111_47# B VGND", "X2 a_111_47# B a_999#",
                                  f"X2 {NFET} d/s=a_111_47# (=n1),a_999# in bw_nand2_1.rc.spice, "
                                  "schematic XMN0 has d/s=n1,VGND"),
    "bulk moved": (INV, "X1 Y A VPWR VPB", "X1 Y A VPWR VNB",
                   f"X1 {PFET} bulk=VNB in bw_inv_1.rc.spice, schematic XMP has bulk=VPB"),
    "device type changed": (INV, f"VPB {PFET}", "VPB sky130_fd_pr__pfet_01v8",
                            f"X1 sky130_fd_pr__pfet_01v8 in bw_inv_1.rc.spice, schematic XMP has {PFET}"),
    "M element for X": (INV, "X1 Y A VPWR", "M1 Y A VPWR",
                        f"M1 {PFET} as an M element in bw_inv_1.rc.spice, schematic XMP has an X element"),
    "port dropped": (INV, f".subckt {INV} {PORTS}", f".subckt {INV} A VGND VNB VPWR Y",
                     "port VPB of the schematic is not on the .subckt bw_inv_1 line of bw_inv_1.rc.spice"),
    "port added": (INV, f".subckt {INV} {PORTS}", f".subckt {INV} {PORTS} Z",
                   "port Z on the .subckt bw_inv_1 line of bw_inv_1.rc.spice is not a schematic port"),
    "device removed": (INV, f"X1 Y A VPWR VPB {PFET} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15 "
                            "nrd=0.175 nrs=0.175 sa=0.3 sb=0.3\n", "",
                       f"schematic device XMP {PFET} (d/s=Y,VPWR gate=A bulk=VPB w=1.0 l=0.15 nf=1 m=1) "
                       "has no counterpart in bw_inv_1.rc.spice"),
    "parallel device added": ("bw_inv_2", "C0 ", f"X9 Y A VGND VNB {NFET} w=0.65 l=0.15\nC0 ",
                              f"X9 {NFET} (d/s=Y,VGND gate=A bulk=VNB w=0.65 l=0.15 nf=1 m=1) in bw_inv_2.rc.spice "
                              "is not in the schematic"),
    "resistor added": (INV, "C0 ", "R0 Y VPWR 100\nC0 ",
                       "'R0 Y VPWR 100' in bw_inv_1.rc.spice: only devices and parasitic capacitors belong "
                       "in the RC netlist"),
    "line outside the subckt": (INV, ".ends\n", ".ends\nRx y vpwr 1\n",
                                "'Rx y vpwr 1' outside .subckt bw_inv_1 in bw_inv_1.rc.spice"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_fault_is_named(tmp_path, fault):
    cell, old, new, expected = FAULTS[fault]
    res = check(planted(tmp_path, cell, old, new), cell)
    assert not res.ok
    assert res.mismatches == (expected,)


def test_require_raises_one_line_naming_file_and_first_mismatch(kit, tmp_path):
    path = planted(tmp_path, INV, "X1 Y A VPWR VPB", "X1 Y B VGND VNB")
    res = check(path, INV)
    assert len(res.mismatches) == 1 and "gate=B" in res.mismatches[0] and "bulk=VNB" in res.mismatches[0]
    two = planted(tmp_path / "two", INV, "w=0.65 l=0.15", "w=0.65 l=0.3")
    two.write_text(two.read_text().replace("w=1 l=0.15", "w=2 l=0.15"))
    with pytest.raises(RcMismatchError) as err:
        require_rc_matches(kit, get_cell(INV), ROOT, two)
    msg = str(err.value)
    assert isinstance(err.value, CheckError) and "\n" not in msg
    assert msg.startswith(f"{two}: .subckt {INV} differs from the schematic {INV}.sch.spice: X")
    # the schematic's two differences first, then the layout's: each changed W against the
    # fresh extraction and against the plain netlist
    assert msg.endswith("(5 more; 'benchwire lvs' lists them)")


# --- unreadable or malformed input ----------------------------------------------------------------

def test_missing_file_is_one_line_naming_it(tmp_path):
    gone = tmp_path / f"{INV}.rc.spice"
    with pytest.raises(RcNetlistError) as err:
        check(gone, INV)
    assert str(err.value).startswith(f"{gone}: cannot read netlist") and "\n" not in str(err.value)
    with pytest.raises(RcNetlistError, match=re.escape(f"{tmp_path / 'x.sch.spice'}: cannot read")):
        check_rc_netlist(INV, rc(ROOT, INV), tmp_path / "x.sch.spice")


@pytest.mark.parametrize("old, new, message", [
    (f".subckt {INV} ", ".subckt bw_other ", f"no .subckt {INV}"),
    (".ends", "", f".subckt {INV} has no .ends"),
    ("w=1 l=0.15", "w={wp} l=0.15", "device X1: w={wp} is not a number"),
    ("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15 nrd=0.175 nrs=0.175 "
     "sa=0.3 sb=0.3", "X1 w=1",
     "device line 'X1 w=1'"),
    ("C0 A VGND 0.04822f", "C0 A VGND 0.04822f 2", "capacitor line 'C0 A VGND 0.04822f 2': expected name, two nets"),
    ("C0 A VGND 0.04822f", "C0 A VGND big", "capacitor line 'C0 A VGND big': expected name, two nets and a value"),
])
def test_malformed_netlist_is_one_line_naming_it(tmp_path, old, new, message):
    path = planted(tmp_path, INV, old, new)
    with pytest.raises(RcNetlistError) as err:
        check(path, INV)
    assert str(err.value).startswith(f"{path}: ") and message in str(err.value)
    assert "\n" not in str(err.value) and isinstance(err.value, BenchwireError)


# --- the guard before characterisation, the lvs stage and the command line ------------------------

def test_characterize_refuses_a_mismatching_netlist_before_any_run(kit, tmp_path):
    path = planted(tmp_path, INV, "w=1 l=0.15", "w=0.5 l=0.15")
    with pytest.raises(RcMismatchError, match=re.escape(f"{path}: .subckt {INV} differs")):
        characterize_cells(kit, [get_cell(INV)], ROOT, netlists={INV: path})


def halve_pfet(checkout: Path) -> Path:
    path = rc(checkout, INV)
    text = path.read_text()
    assert text.count("w=1 l=0.15") == 1
    path.write_text(text.replace("w=1 l=0.15", "w=0.5 l=0.15"))
    return path


def test_lvs_stage_passes_all_committed_cells(kit, root, capsys, make_run):
    run = make_run(root, tuple(CELLS))
    run.log.stage = "lvs"
    assert stage.main(run) == 0
    out = run.log.outcomes["lvs"]
    assert (out.verdict, out.figure) == ("pass", f"{len(CELLS)} of {len(CELLS)} cell(s) match uniquely; "
                                                 f"RC netlists: {len(CELLS)} of {len(CELLS)} equal the schematic "
                                                 "and a fresh extraction")
    assert "total C of each net and C of each net pair within \u00b10.005 aF" in out.bar
    assert "every device parameter within 1e-06 relative" in out.bar
    text = capsys.readouterr().out
    assert text.count("RC netlist equals the schematic") == len(CELLS)
    assert f"lvs: {INV}: RC netlist equals the schematic (6 ports, 2 devices) and a fresh extraction of " \
           f"{INV}.mag: total C of 6 nets and C of 15 net pairs within \u00b10.005 aF (every net's total equal), " \
           "every parameter of 2 devices within 1e-06 relative, the plain netlist's devices the same" in text
    assert "capacitors aside" not in text


def test_lvs_stage_fails_on_halved_pfet_in_rc_netlist(kit, scratch, capsys, make_run):
    halve_pfet(scratch)
    assert (folder(scratch, INV) / f"{INV}.spice").read_text() == (folder(ROOT, INV) / f"{INV}.spice").read_text()
    run = make_run(scratch, (INV,))
    run.log.stage = "lvs"
    assert stage.main(run) == 1
    text = capsys.readouterr().out
    assert f"lvs: {INV}: Circuits match uniquely." in text
    assert f"lvs: {INV}: RC netlist FAIL" in text
    assert f"lvs: {INV}:   X1 {PFET} w=0.5 in {INV}.rc.spice, schematic XMP has w=1.0" in text
    out = run.log.outcomes["lvs"]
    assert out.verdict == "fail"
    assert out.figure == (f"1 of 1 cell(s) match uniquely; RC netlists: 0 of 1 equal the schematic and a fresh "
                          f"extraction; differ: {INV}")
    assert (f"lvs: {INV}:   {INV}.rc.spice: device X1 w=0.5, the fresh extraction of {INV}.mag w=1 "
            "(-0.5 relative), tolerance 1e-06 relative") in text
    assert f"lvs: {INV}:   {INV}.spice: device X1 w=1, {INV}.rc.spice w=0.5 (+1 relative), tolerance 1e-06 relative" in text


def test_characterize_command_exits_2_naming_the_rc_netlist(scratch):
    path = halve_pfet(scratch)
    env = {**os.environ, "BENCHWIRE_JOBS": "2"}
    proc = run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(scratch), "characterize",
                       "--cell", INV], capture_output=True, text=True, env=env)
    assert "Traceback" not in proc.stderr, proc.stderr
    lines = [ln for ln in proc.stderr.splitlines() if " runs (" not in ln]
    assert proc.returncode == 2, proc.stderr
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"benchwire: error: {path.resolve()}: .subckt {INV} differs from the schematic")
    assert f"X1 {PFET} w=0.5 in {INV}.rc.spice, schematic XMP has w=1.0" in lines[0]
    assert not (scratch / "runs" / "sky130A" / "tt_025C_1v80" / f"{INV}.json").exists()
