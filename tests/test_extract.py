"""Extraction of bw_inv_1: plain and C-only netlists, regenerated identically, loadable by ngspice."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchwire.errors import ToolError
from benchwire.extract import stage
from benchwire.extract.magic_extract import RC_HEADER, extract, read_netlist, spice_value

CELL = "bw_inv_1"
PORTS = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
SUPPLY = 1.8


def cell_folder(root: Path) -> Path:
    return root / "cells" / "sky130A" / CELL


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory, kit, root, make_run) -> Path:
    """A scratch checkout holding only the committed .mag, extracted by the stage."""
    tmp = tmp_path_factory.mktemp("extract_root")
    dst = cell_folder(tmp)
    dst.mkdir(parents=True)
    shutil.copyfile(cell_folder(root) / f"{CELL}.mag", dst / f"{CELL}.mag")
    assert stage.main(make_run(tmp, (CELL,))) == 0
    return tmp


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_stage_regenerates_identical_netlists(regenerated, root, suffix):
    new = cell_folder(regenerated) / f"{CELL}{suffix}"
    assert new.read_bytes() == (cell_folder(root) / f"{CELL}{suffix}").read_bytes()


def test_extract_api_writes_both(kit, root, tmp_path):
    ex = extract(kit, cell_folder(root) / f"{CELL}.mag", tmp_path / "p.spice", tmp_path / "r.spice")
    assert ex.plain.read_text() == (cell_folder(root) / f"{CELL}.spice").read_text()
    assert ex.rc.read_text() == (cell_folder(root) / f"{CELL}.rc.spice").read_text()


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_devices_and_ports(root, suffix):
    net = read_netlist(cell_folder(root) / f"{CELL}{suffix}", CELL)
    assert set(net.ports) == PORTS and len(net.ports) == 6
    by_model = {d.model: d for d in net.devices}
    assert len(net.devices) == 2
    n = by_model["sky130_fd_pr__nfet_01v8"]
    p = by_model["sky130_fd_pr__pfet_01v8_hvt"]
    assert (n.w_um, n.l_um) == (0.65, 0.15)
    assert (p.w_um, p.l_um) == (1.0, 0.15)
    assert n.gate == p.gate == "A"
    assert n.drain == p.drain == "Y"
    assert (n.source, n.bulk) == ("VGND", "VNB")
    assert (p.source, p.bulk) == ("VPWR", "VPB")


def test_plain_has_no_parasitics(root):
    net = read_netlist(cell_folder(root) / f"{CELL}.spice", CELL)
    assert net.caps == {}


def test_rc_has_capacitance_only(root):
    path = cell_folder(root) / f"{CELL}.rc.spice"
    text = path.read_text()
    assert text.startswith(RC_HEADER)
    assert not re.search(r"^R", text, re.M)
    net = read_netlist(path, CELL)
    nets = {n for pair in net.caps for n in pair}
    assert nets <= PORTS
    assert all(c > 0 for c in net.caps.values())
    # the output and the input each see parasitic capacitance
    assert sum(c for pair, c in net.caps.items() if "Y" in pair) > 0
    assert sum(c for pair, c in net.caps.items() if "A" in pair) > 0


_OP_DECK = """* bw_inv_1 operating points ({netlist})
.lib {lib} tt
.include {netlist}
Vdd vpwr 0 {vdd}
Va a 0 0
X1 a 0 0 vpwr vpwr y bw_inv_1
.control
op
print v(y) i(vdd)
alter va {mid}
op
print v(y) i(vdd)
alter va {vdd}
op
print v(y) i(vdd)
quit
.endc
.end
"""


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_ngspice_loads_netlist_and_op_works(kit, root, tmp_path, suffix):
    netlist = cell_folder(root) / f"{CELL}{suffix}"
    lib = kit.root / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = tmp_path / "op.cir"
    deck.write_text(_OP_DECK.format(lib=lib, netlist=netlist, vdd=SUPPLY, mid=SUPPLY / 2))
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, check=False)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out[-2000:]
    for bad in ("error", "unknown subckt", "could not find"):
        assert bad not in out.lower(), out[-2000:]
    vy = [float(v) for v in re.findall(r"^v\(y\)\s*=\s*(\S+)", out, re.M)]
    idd = [float(v) for v in re.findall(r"^i\(vdd\)\s*=\s*(\S+)", out, re.M)]
    assert len(vy) == 3 and len(idd) == 3, out[-2000:]
    assert vy[0] > SUPPLY - 0.01
    assert vy[2] < vy[1] < vy[0]
    assert vy[2] < 0.01
    # at the switching point both devices conduct: a crowbar current of
    # tens of microamps; it would be off by decades were w/l read in the wrong unit
    assert 1e-6 < -idd[1] < 1e-3
    assert abs(idd[0]) < 1e-8 and abs(idd[2]) < 1e-8


def test_spice_value():
    assert spice_value("0.09175f") == pytest.approx(9.175e-17)
    assert spice_value("1") == 1.0
    assert spice_value("2meg") == 2e6
    with pytest.raises(ValueError):
        spice_value("f0")


def test_extract_errors_name_the_file(kit, tmp_path):
    with pytest.raises(ToolError, match="missing.mag"):
        extract(kit, tmp_path / "missing.mag", tmp_path / "a.spice", tmp_path / "b.spice")
    bad = tmp_path / "nets.spice"
    bad.write_text(".subckt other A\n.ends\n")
    with pytest.raises(ToolError, match="nets.spice"):
        read_netlist(bad, CELL)


def test_canonical_caps_orders_capacitors():
    from benchwire.extract.magic_extract import canonical_caps
    a = ".subckt c A B Y\nX0 Y A B B m w=1 l=1\nC0 Y A 1f\nC1 B A 2f\n.ends\n"
    b = ".subckt c A B Y\nX0 Y A B B m w=1 l=1\nC0 A B 2f\nC1 A Y 1f\n.ends\n"
    assert canonical_caps(a) == canonical_caps(b)
    assert canonical_caps(a).splitlines()[2:4] == ["C0 A B 2f", "C1 A Y 1f"]
    with pytest.raises(ToolError):
        canonical_caps("C0 A B 1f\n")
