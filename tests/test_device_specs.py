"""Device specs with their instance parameters (devices/spec.py), the sweeps they need, the
tables' storage, and the direction tables of an asymmetric device (devices/directed.py): pure."""
from __future__ import annotations

import numpy as np
import pytest

from benchwire.devices.build import sweep_specs
from benchwire.devices.directed import DirectedTable
from benchwire.devices.spec import DeviceSpec, netlist_specs, spec_of
from benchwire.devices.sweep import render_sweep
from benchwire.devices.table import DeviceTable
from benchwire.devices.trajectory import cell_instances
from benchwire.errors import BenchwireError

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

NETLIST = """* extracted cell
.subckt nokit_cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15 nrd=0.2154 nrs=0.2154 sa=0.265 sb=0.695
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15 nrd=0.2154 nrs=0.2154 sa=0.695 sb=0.265
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 nrd=0.145 nrs=0.365
+ sa=0.5411 sb=0.27
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 A Y 0.1f
.ends
"""


def test_sa_sb_kept_as_the_sorted_pair():
    a = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.695e-6, 0.265e-6, 0.2154, 0.2154)
    b = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.265e-6, 0.695e-6, 0.2154, 0.2154)
    assert a == b and hash(a) == hash(b) and (a.sa, a.sb) == (0.265e-6, 0.695e-6)
    assert len({a, b}) == 1


def test_nrd_nrs_stay_as_drawn_and_reverse():
    s = DeviceSpec(PFET, 1e-6, 0.15e-6, 0.5411e-6, 0.27e-6, 0.145, 0.365)
    assert (s.nrd, s.nrs) == (0.145, 0.365) and not s.symmetric
    r = s.reversed()
    assert (r.nrd, r.nrs, r.sa, r.sb) == (0.365, 0.145, s.sa, s.sb) and r != s and r.reversed() == s
    assert DeviceSpec(NFET, 1e-6, 0.15e-6).symmetric
    assert DeviceSpec(NFET, 1e-6, 0.15e-6, nrd=0.2, nrs=0.2).symmetric


def test_names_and_deck_parameters():
    s = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.8116e-6, 0.27e-6, 0.2231, 0.6231)
    assert s.name == "nfet_01v8_w0.65_l0.15_sa0.27_sb0.8116_nrd0.2231_nrs0.6231"
    assert s.reversed().name == "nfet_01v8_w0.65_l0.15_sa0.27_sb0.8116_nrd0.6231_nrs0.2231"
    assert s.param_text() == " nrd=0.2231 nrs=0.6231 sa=0.27 sb=0.8116"       # um, the subcircuit's units
    deck = render_sweep(s, '.include "/nokit/models.lib"', "nokit models", 25.0)
    assert "\nXdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0.2231 nrs=0.6231 sa=0.27 sb=0.8116\n" in deck
    bench = DeviceSpec(NFET, 1e-6, 0.15e-6)
    assert bench.name == "nfet_01v8_w1.00_l0.15" and bench.param_text() == ""
    deck = render_sweep(bench, '.include "/nokit/models.lib"', "nokit models", 25.0)
    assert "\nXdut d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" in deck      # the subcircuit's defaults


def test_pairs_go_together():
    with pytest.raises(BenchwireError, match="sa and sb"):
        DeviceSpec(NFET, 1e-6, 0.15e-6, sa=0.3e-6)
    with pytest.raises(BenchwireError, match="nrd and nrs"):
        DeviceSpec(NFET, 1e-6, 0.15e-6, nrs=0.2)


def test_specs_sort_with_and_without_parameters():
    bare = DeviceSpec(NFET, 0.65e-6, 0.15e-6)
    lod = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.3e-6, 0.3e-6, 0.2692, 0.2692)
    other = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.26e-6, 0.68e-6, 0.2077, 0.2077)
    assert sorted([lod, other, bare]) == [bare, other, lod] == sorted([other, bare, lod])


def test_netlist_specs_from_an_extracted_netlist():
    specs = netlist_specs(NETLIST, "nokit.rc.spice", 1e-6)
    assert specs == {
        DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.265e-6, 0.695e-6, 0.2154, 0.2154),      # X0 and X1: one spec
        DeviceSpec(PFET, 1e-6, 0.15e-6, 0.27e-6, 0.5411e-6, 0.145, 0.365),           # continuation line read
        DeviceSpec(PFET, 1e-6, 0.15e-6)}
    assert sweep_specs(sorted(specs)) == sorted(specs | {DeviceSpec(PFET, 1e-6, 0.15e-6, 0.27e-6, 0.5411e-6,
                                                                    0.365, 0.145)})


@pytest.mark.parametrize("line, msg", [("nf=2", "parameter nf is not one a device table carries"),
                                       ("sa=x", "nokit.rc.spice: device X0"),
                                       ("sa=0.3", "sa and sb are given together")])
def test_netlist_spec_errors_name_the_file_and_device(line, msg):
    text = NETLIST.replace("sa=0.265 sb=0.695", line)
    with pytest.raises(BenchwireError, match=msg):
        netlist_specs(text, "nokit.rc.spice", 1e-6)


def test_trajectory_instances_take_the_same_specs():
    _, insts = cell_instances(NETLIST, "nokit_cell", "nokit.rc.spice", 1e-6)
    assert {i.spec for i in insts} == netlist_specs(NETLIST, "nokit.rc.spice", 1e-6)
    assert insts[0].spec == insts[1].spec                       # sa/sb swapped: one table
    assert "nrd=0.145 nrs=0.365 sa=0.5411 sb=0.27" in insts[2].param_text()   # the kit side as drawn


def test_spec_of_without_size_is_an_error():
    with pytest.raises(BenchwireError, match="nokit.spice X9: no numeric w and l"):
        spec_of(NFET, {"l": "0.15"}, 1e-6, "nokit.spice X9")


def _tiny_table(spec: DeviceSpec) -> DeviceTable:
    z = np.zeros(4)
    return DeviceTable(spec=spec, v=z, tg=z, tv=z, c_lg=z, c_lf=z, tj_g=z, tj_v=z, c_j=z, j0=1.0, tg_m=z, tm_m=z,
                       c_lin=z, c_log=z, g_on=1e-4, i_on=1e-4, floor=1e-18, g_floor=1e-15)


@pytest.mark.parametrize("spec", [DeviceSpec(PFET, 1e-6, 0.15e-6, 0.5411e-6, 0.27e-6, 0.145, 0.365),
                                  DeviceSpec(NFET, 1e-6, 0.15e-6)])
def test_table_file_keeps_the_parameters(spec, tmp_path):
    path = _tiny_table(spec).save(tmp_path / "t.npz")
    assert DeviceTable.load(path).spec == spec


class Linear:
    """A stand-in table: channel current k (vd - vs), leakage 1e-12 A, conductance k."""

    def __init__(self, spec, k):
        self.spec, self.k = spec, k
        self.g_on, self.i_on, self.floor, self.source = k, 1.8 * k, 1e-18, "nokit"
        self.continued_g = self.strong_nodes = self.weak_nodes = self.held_nodes = 1

    def channel(self, vg, vs, vd):
        return self.k * (np.asarray(vd, float) - np.asarray(vs, float))

    def junction(self, vg, v):
        return np.full(np.shape(v), 1e-12)

    def g(self, vg, u):
        return np.full(np.shape(u), self.k)


ASYM = DeviceSpec(NFET, 0.65e-6, 0.15e-6, 0.27e-6, 0.8116e-6, 0.2231, 0.6231)


def test_directed_table_takes_each_direction_from_its_own_table():
    t = DirectedTable(ASYM, Linear(ASYM, 1e-4), Linear(ASYM.reversed(), 2e-4))
    vs, vd = np.array([0.0, 1.0, 0.5, 0.2]), np.array([1.0, 0.0, 0.5, 0.1])
    assert t.channel(1.8, vs, vd) == pytest.approx([1e-4, -2e-4, 0.0, -0.2e-4])
    assert t.drain(1.8, vs, vd) == pytest.approx([1e-4 + 1e-12, -2e-4 + 1e-12, 1e-12, -0.2e-4 + 1e-12])
    # into the source: its leakage minus the channel current; kit voltages, nfet bulk at 0
    assert t.source_current(vd, 1.8, vs, 0.0) == pytest.approx([-1e-4 + 1e-12, 2e-4 + 1e-12, 1e-12, 0.2e-4 + 1e-12])
    assert (t.i_on, t.floor, t.held_nodes) == (1.8e-4, 1e-18, 2)


def test_directed_table_of_a_pfet_in_kit_voltages():
    p = DeviceSpec(PFET, 1e-6, 0.15e-6, 0.27e-6, 0.5411e-6, 0.145, 0.365)
    t = DirectedTable(p, Linear(p, 1e-4), Linear(p.reversed(), 3e-4))
    # source and bulk at 1.8 V, drain at 0: n-type vd = 1.8 > vs = 0, the forward table, current out of the drain
    assert t.drain_current(0.0, 0.0, 1.8, 1.8) == pytest.approx(-(1.8e-4 + 1e-12))
    # drain at the supply, source at 0: the reverse table
    assert t.drain_current(1.8, 0.0, 0.0, 1.8) == pytest.approx(-(-1.8 * 3e-4 + 1e-12))


def test_directed_table_refuses_tables_of_another_device():
    with pytest.raises(BenchwireError, match="not the device and its reverse"):
        DirectedTable(ASYM, Linear(ASYM, 1e-4), Linear(ASYM, 1e-4))
