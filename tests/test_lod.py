"""Layout-dependent device parameters (sa, sb, nrd, nrs): hand-computed values on drawn shapes.

Pure geometry on rectangles first (unequal sides, a two-transistor stack, two fingers, a
notched diffusion, a channel along y, and the errors), then the same shapes drawn in Magic
(``tests/cases/extract/lod_shapes.tcl``) through the real extraction, then the committed
netlists and the kit's own layouts. BSIM4's stress term is symmetric in SA and SB, so which
of the two a netlist calls ``sa`` is invisible to ngspice; it is checked here, against the
layout: ``sa``/``nrs`` belong to the side of the net written as source.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from benchwire.errors import ToolError
from benchwire.extract.devparams import ExtDevice, annotate, fmt, place, read_ext
from benchwire.extract.lod import Layout, Rect, effective_distance, find_gates, read_mag
from benchwire.extract.magic_extract import extract, read_netlist
from benchwire.layout.magic import draw_cell

UNIT = 0.005  # um per .mag unit (sky130A, magscale 1 2)
L = 0.15
CASES = Path(__file__).parent / "cases" / "extract"
CELLS = ("bw_inv_1", "bw_inv_2", "bw_inv_4", "bw_nand2_1", "bw_nor2_1", "bw_buf_1", "bw_mux2_1", "bw_ebufn_1")
KIT_CELLS = ("inv_1", "inv_2", "inv_4", "nand2_1", "nor2_1")


def rect(layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
    """A rectangle given in um."""
    return Rect(layer, *(round(v / UNIT) for v in (x0, y0, x1, y1)))


def gates_of(*rects: Rect) -> list:
    return find_gates(Layout(UNIT, tuple(rects)), "shape.mag")


def um(value: float) -> float:
    return value * UNIT


def notched_sa() -> float:
    """Hand value: strips 0.30 um at 0.80 um and 0.30 um at 0.20 um, W 0.60, L 0.15."""
    inv = 0.5 / (0.80 + L / 2) + 0.5 / (0.20 + L / 2)
    return 1 / inv - L / 2


# ------------------------------------------------------------------ pure geometry


def test_unequal_sides():
    """W 0.50: 0.30 um of diffusion left of the gate, 0.55 um right; contact centres 0.175 and 0.385 um away."""
    (g,) = gates_of(rect("ndiff", 0, 0, 1.0, 0.5), rect("scnmos", 0.30, 0, 0.45, 0.5),
                    rect("ndiffc", 0.04, 0.165, 0.21, 0.335), rect("ndiffc", 0.75, 0.165, 0.92, 0.335))
    assert g.axis == "x" and (um(g.width), um(g.length)) == pytest.approx((0.5, 0.15))
    assert (um(g.lo.distance), um(g.hi.distance)) == pytest.approx((0.30, 0.55))
    assert (g.lo.squares, g.hi.squares) == pytest.approx((0.175 / 0.5, 0.385 / 0.5))


def test_two_transistor_stack():
    """Each gate sees the whole strip through the other; the shared, contactless node is split at its middle."""
    a, b = gates_of(rect("ndiff", 0, 0, 1.25, 0.42), rect("scnmos", 0.30, 0, 0.45, 0.42),
                    rect("scnmos", 0.72, 0, 0.87, 0.42),
                    rect("ndiffc", 0.04, 0.125, 0.21, 0.295), rect("ndiffc", 1.04, 0.125, 1.21, 0.295))
    assert (um(a.lo.distance), um(a.hi.distance)) == pytest.approx((0.30, 0.80))
    assert (um(b.lo.distance), um(b.hi.distance)) == pytest.approx((0.72, 0.38))
    half_gap = 0.27 / 2
    assert (a.lo.squares, a.hi.squares) == pytest.approx((0.175 / 0.42, half_gap / 0.42))
    assert (b.lo.squares, b.hi.squares) == pytest.approx((half_gap / 0.42, 0.255 / 0.42))


def test_two_fingers():
    """Two fingers sharing a contacted drain: each walks through the other to the far end."""
    f1, f2 = gates_of(rect("pdiff", 0, 0, 1.30, 1.0), rect("scpmoshvt", 0.30, 0, 0.45, 1.0),
                      rect("scpmoshvt", 0.85, 0, 1.00, 1.0), rect("pdiffc", 0.04, 0.2, 0.21, 0.8),
                      rect("pdiffc", 0.565, 0.2, 0.735, 0.8), rect("pdiffc", 1.09, 0.2, 1.26, 0.8))
    assert (um(f1.lo.distance), um(f1.hi.distance)) == pytest.approx((0.30, 0.85))
    assert (um(f2.lo.distance), um(f2.hi.distance)) == pytest.approx((0.85, 0.30))
    assert (f1.lo.squares, f1.hi.squares) == pytest.approx((0.175, 0.20))
    assert (f2.lo.squares, f2.hi.squares) == pytest.approx((0.20, 0.175))


def test_notched_diffusion():
    """BSIM4's effective form over the two strips of a notched side; the straight side stays as drawn."""
    (g,) = gates_of(rect("ndiff", 0, 0, 0.60, 0.30), rect("ndiff", 0.60, 0, 1.20, 0.60),
                    rect("scnmos", 0.80, 0, 0.95, 0.60), rect("ndiffc", 0.04, 0.065, 0.21, 0.235),
                    rect("ndiffc", 1.00, 0.215, 1.17, 0.385))
    assert um(g.lo.distance) == pytest.approx(notched_sa(), abs=1e-12)
    assert um(g.lo.distance) == pytest.approx(0.343478, abs=1e-6)
    assert um(g.hi.distance) == pytest.approx(0.25)
    assert (g.lo.squares, g.hi.squares) == pytest.approx((0.675 / 0.6, 0.135 / 0.6))


def test_notch_order_does_not_matter():
    """The notch above or below gives the same value (the strips are weighted, not ordered)."""
    (up,) = gates_of(rect("ndiff", 0, 0, 0.60, 0.30), rect("ndiff", 0.60, 0, 1.20, 0.60),
                     rect("scnmos", 0.80, 0, 0.95, 0.60), rect("ndiffc", 0.04, 0.065, 0.21, 0.235),
                     rect("ndiffc", 1.00, 0.215, 1.17, 0.385))
    (down,) = gates_of(rect("ndiff", 0, 0.30, 0.60, 0.60), rect("ndiff", 0.60, 0, 1.20, 0.60),
                       rect("scnmos", 0.80, 0, 0.95, 0.60), rect("ndiffc", 0.04, 0.365, 0.21, 0.535),
                       rect("ndiffc", 1.00, 0.215, 1.17, 0.385))
    assert up.lo.distance == pytest.approx(down.lo.distance)


def test_channel_along_y():
    """A horizontal gate: lo is below, hi above; W across x."""
    (g,) = gates_of(rect("ndiff", 0, 0, 0.5, 0.9), rect("nmos", 0, 0.35, 0.5, 0.50),
                    rect("ndiffc", 0.165, 0.04, 0.335, 0.21), rect("ndiffc", 0.165, 0.69, 0.335, 0.86))
    assert g.axis == "y" and (um(g.width), um(g.length)) == pytest.approx((0.5, 0.15))
    assert (um(g.lo.distance), um(g.hi.distance)) == pytest.approx((0.35, 0.40))
    assert (g.lo.squares, g.hi.squares) == pytest.approx((0.45, 0.55))
    assert g.lo.probe == ("ndiff", 0, 69) and g.hi.probe == ("ndiff", 0, 100)  # unit squares beside the gate


def test_gate_of_several_tiles_and_butted_tap():
    """A gate painted in two tiles is one device; a butted tap continues the strip (SA only)."""
    (g,) = gates_of(rect("psubdiff", 0, 0, 0.2, 0.5), rect("ndiff", 0.2, 0, 0.8, 0.5),
                    rect("scnmos", 0.4, 0, 0.55, 0.25), rect("scnmos", 0.4, 0.25, 0.55, 0.5),
                    rect("ndiffc", 0.21, 0.1, 0.38, 0.4), rect("ndiffc", 0.6, 0.1, 0.77, 0.4))
    assert (um(g.width), um(g.lo.distance), um(g.hi.distance)) == pytest.approx((0.5, 0.4, 0.25))
    assert g.lo.squares == pytest.approx(0.105 / 0.5)


def test_effective_distance():
    assert effective_distance([(0.3, 0.26), (0.2, 0.26)], L) == pytest.approx(0.26)
    assert effective_distance([(0.3, 0.80), (0.3, 0.20)], L) == pytest.approx(notched_sa())
    # dominated by the short strip, never above the plain width-weighted mean
    assert 0.20 < notched_sa() < 0.5 * (0.80 + 0.20)
    with pytest.raises(ValueError):
        effective_distance([], L)


def test_written_values():
    """Fixed 4 decimals, trailing zeros dropped: the netlists are byte-identical run to run."""
    assert fmt(0.30000000000000004) == "0.3" and fmt(0.29999999999999993) == "0.3"
    assert fmt(0.343478260869) == "0.3435" and fmt(1.0) == "1" and fmt(0.14 / 0.65) == "0.2154"


@pytest.mark.parametrize("shapes, message", [
    ((rect("ndiff", 0, 0, 1.0, 0.5), rect("scnmos", 0.3, 0, 0.45, 0.5), rect("scnmos", 0.45, 0, 0.6, 0.2),
      rect("ndiffc", 0.04, 0.1, 0.21, 0.4), rect("ndiffc", 0.75, 0.1, 0.92, 0.4)), "is not a rectangle"),
    ((rect("ndiff", 0, 0, 0.3, 0.5), rect("scnmos", 0.3, 0, 0.45, 0.5), rect("ndiffc", 0.04, 0.1, 0.21, 0.4)),
     "needs diffusion on one pair of opposite sides"),
    ((rect("ndiff", 0, 0, 1.0, 0.5), rect("scnmos", 0.3, 0, 0.45, 0.5), rect("ndiffc", 0.04, 0.1, 0.21, 0.4)),
     "no contact and no other gate"),
    ((rect("ndiff", 0, 0, 0.3, 0.2), rect("ndiff", 0, 0.3, 0.3, 0.5), rect("ndiff", 0.45, 0, 1.0, 0.5),
      rect("scnmos", 0.3, 0, 0.45, 0.5), rect("ndiffc", 0.04, 0.03, 0.21, 0.17),
      rect("ndiffc", 0.04, 0.33, 0.21, 0.47), rect("ndiffc", 0.75, 0.1, 0.92, 0.4)), "2 separate diffusions"),
])
def test_bad_geometry_is_one_line_naming_the_layout(shapes, message):
    with pytest.raises(ToolError) as err:
        gates_of(*shapes)
    text = str(err.value)
    assert text.startswith("shape.mag: ") and message in text and "\n" not in text


def test_read_mag_refuses_subcells(tmp_path):
    mag = tmp_path / "hier.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 0 0 10 10\n"
                   "use sky130_fd_pr__nfet_01v8 x1\n<< end >>\n")
    with pytest.raises(ToolError, match=r"^.*hier\.mag: has subcells"):
        read_mag(mag)


# ------------------------------------------------------------------ matching to Magic's devices

EXT_LINE = ('device msubckt sky130_fd_pr__nfet_01v8 61 1 62 2 l=30 w=100 "VSUBS" "G1" 60 0 '
            '"S1" 100 3000,160 "D1" 100 5500,210\n')


def test_read_ext(tmp_path):
    path = tmp_path / "c.ext"
    path.write_text("timestamp 1\n" + EXT_LINE)
    (d,) = read_ext(path)
    assert (d.model, d.x, d.y, d.w, d.l, d.bulk, d.gate) == ("sky130_fd_pr__nfet_01v8", 61, 1, 100, 30, "VSUBS", "G1")
    assert d.terms == (("S1", 3000, 160), ("D1", 5500, 210))
    path.write_text('device msubckt m 1 1 2 2 l=30 "VSUBS" "G" 60 0 "S" 100 0\n')
    with pytest.raises(ToolError, match="c.ext: unreadable device line"):
        read_ext(path)


def _unequal():
    return gates_of(rect("ndiff", 0, 0, 1.0, 0.5), rect("scnmos", 0.30, 0, 0.45, 0.5),
                    rect("ndiffc", 0.04, 0.165, 0.21, 0.335), rect("ndiffc", 0.75, 0.165, 0.92, 0.335))


def test_place_and_annotate_follow_the_source_side():
    """Whichever terminal the netlist calls source, sa/nrs are that side's values."""
    gates = _unequal()
    dev = ExtDevice("sky130_fd_pr__nfet_01v8", 61, 1, 100, 30, "VSUBS", "G1", (("S1", 3000, 160), ("D1", 5500, 210)))
    placed = place([dev], gates, [("S1", "D1")], "shape.mag")
    for line, want in ((".subckt c\nX0 D1 G1 S1 VSUBS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n",
                        "nrd=0.77 nrs=0.35 sa=0.3 sb=0.55"),
                       (".subckt c\nX0 S1 G1 D1 VSUBS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n",
                        "nrd=0.35 nrs=0.77 sa=0.55 sb=0.3")):
        assert annotate(line, "c", placed, UNIT, "shape.mag").splitlines()[1].endswith(" w=0.5 l=0.15 " + want)


@pytest.mark.parametrize("dev, nodes, netlist, message", [
    (ExtDevice("m", 10, 1, 100, 30, "B", "G1", (("S1", 0, 0), ("D1", 0, 0))), ("S1", "D1"), "",
     "m at (10, 1) matches no single drawn gate"),
    (ExtDevice("m", 61, 1, 90, 30, "B", "G1", (("S1", 0, 0), ("D1", 0, 0))), ("S1", "D1"), "",
     "is w=90 l=30, the drawn gate w=100 l=30"),
    (ExtDevice("m", 61, 1, 100, 30, "B", "G1", (("S1", 0, 0), ("D1", 0, 0))), ("X", "Y"), "",
     "connects S1 and D1, but names X and Y beside its gate"),
    (ExtDevice("m", 61, 1, 100, 30, "B", "G1", (("S1", 0, 0), ("D1", 0, 0))), ("S1", "D1"),
     ".subckt c\nX0 D1 G1 S1 B m w=0.65 l=0.15\n.ends\n", "netlist device X0 (m, gate G1) matches no drawn gate"),
    (ExtDevice("m", 61, 1, 100, 30, "B", "G1", (("S1", 0, 0), ("D1", 0, 0))), ("S1", "D1"),
     ".subckt c\n.ends\n", "m at (61, 1) has no line in the netlist of c"),
])
def test_unmatched_device_is_one_line_naming_the_layout(dev, nodes, netlist, message):
    with pytest.raises(ToolError) as err:
        annotate(netlist, "c", place([dev], _unequal(), [nodes], "shape.mag"), UNIT, "shape.mag")
    assert str(err.value).startswith("shape.mag: ") and message in str(err.value) and "\n" not in str(err.value)


# ------------------------------------------------------------------ through Magic


#: Gate net -> {side net: (sa or sb um, squares)}, worked out by hand from lod_shapes.tcl.
DRAWN = {
    "G1": {"S1": (0.30, 0.175 / 0.5), "D1": (0.55, 0.385 / 0.5)},
    "G2A": {"S2": (0.30, 0.175 / 0.42), "mid": (0.80, 0.135 / 0.42)},
    "G2B": {"mid": (0.72, 0.135 / 0.42), "D2": (0.38, 0.255 / 0.42)},
    "G3": {"S3": (0.30, 0.175 / 0.5), "D3": (0.85, 0.20 / 0.5)},
    "G4": {"S4": (notched_sa(), 0.675 / 0.6), "D4": (0.25, 0.135 / 0.6)},
    "G5": {"S5": (0.35, 0.225 / 0.5), "D5": (0.40, 0.275 / 0.5)},
}


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lod_shapes")
    mag = draw_cell(kit, CASES / "lod_shapes.tcl", tmp / "lod_shapes.mag")
    ex = extract(kit, mag, tmp / "lod_shapes.spice", tmp / "lod_shapes.rc.spice")
    return {kind: read_netlist(path, "lod_shapes") for kind, path in (("plain", ex.plain), ("rc", ex.rc))}


@pytest.mark.parametrize("kind", ["plain", "rc"])
def test_drawn_shapes_through_magic(drawn, kind):
    """Every device of the drawn shapes carries the hand-computed values on its own sides."""
    net = drawn[kind]
    assert sorted(d.gate for d in net.devices) == ["G1", "G2A", "G2B", "G3", "G3", "G4", "G5"]
    for d in net.devices:
        want = DRAWN[d.gate]
        side = {n: want[n] if n in want else want["mid"] for n in (d.source, d.drain)}
        assert set(want) == {n if n in want else "mid" for n in (d.source, d.drain)}, d
        for key, (net_name, pick) in {"sa": (d.source, 0), "nrs": (d.source, 1),
                                      "sb": (d.drain, 0), "nrd": (d.drain, 1)}.items():
            assert d.params[key] == pytest.approx(side[net_name][pick], abs=5e-5), (d, key)


# ------------------------------------------------------------------ committed netlists, kit layouts


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlists_carry_the_parameters(root, cell):
    """Every device line of both committed netlists has nrd nrs sa sb, the same in both."""
    folder = root / "cells" / "sky130A" / cell
    nets = [read_netlist(folder / f"{cell}{s}", cell) for s in (".spice", ".rc.spice")]
    for net in nets:
        for d in net.devices:
            assert {"nrd", "nrs", "sa", "sb"} <= set(d.params) and "sd" not in d.params, d
            assert d.params["sa"] > 0 and d.params["sb"] > 0 and d.params["nrd"] > 0 and d.params["nrs"] > 0
    assert [d for d in nets[0].devices] == [d for d in nets[1].devices]


def test_bw_inv_1_values(root):
    """bw_inv_1.tcl: diffusion 0.27-1.02 um, gate 0.57-0.72, contact centres at 0.395 and 0.895 um."""
    net = read_netlist(root / "cells" / "sky130A" / "bw_inv_1" / "bw_inv_1.spice", "bw_inv_1")
    for d in net.devices:
        assert (d.params["sa"], d.params["sb"]) == (0.3, 0.3)
        assert d.params["nrd"] == d.params["nrs"] == pytest.approx(0.175 / d.w_um, abs=5e-5)


def test_bw_ebufn_1_enable_devices(root):
    """bw_ebufn_1.tcl: the two enable devices next to Z, each with a contactless stack node on the far side.

    nfet te (W 0.65, gate 2.09-2.24 um): diffusion 0.135-2.52 um over W 0.42 of the gate and 0.72-2.52 over
    the other 0.23 (the input inverter's narrower drain); nd to c2 (1.40) is 0.69 um; Z contact centre 2.375.
    pfet teb (W 1.00, gate 1.67-1.82 um): diffusion 0.135-2.10 over W 0.65 and 1.00-2.10 over 0.35; pu to
    c2 (1.40) is 0.27 um; Z contact centre 1.955.
    """
    net = read_netlist(root / "cells" / "sky130A" / "bw_ebufn_1" / "bw_ebufn_1.spice", "bw_ebufn_1")
    expect = {
        # model: (far side: sa or sb, squares), (Z side: sa or sb, squares)
        "sky130_fd_pr__nfet_01v8": (
            (1 / ((0.42 / 0.65) / (1.955 + L / 2) + (0.23 / 0.65) / (1.37 + L / 2)) - L / 2, 0.345 / 0.65),
            (0.28, 0.135 / 0.65)),
        "sky130_fd_pr__pfet_01v8_hvt": (
            (1 / ((0.65 / 1.0) / (1.535 + L / 2) + (0.35 / 1.0) / (0.67 + L / 2)) - L / 2, 0.135 / 1.0),
            (0.28, 0.135 / 1.0)),
    }
    found = [d for d in net.devices if "Z" in (d.drain, d.source)]
    assert sorted(d.model for d in found) == sorted(expect)
    for d in found:
        side = {d.source: (d.params["sa"], d.params["nrs"]), d.drain: (d.params["sb"], d.params["nrd"])}
        far = d.source if d.drain == "Z" else d.drain
        assert far not in net.ports
        (far_sa, far_sq), (z_sa, z_sq) = expect[d.model]
        assert side[far] == pytest.approx((far_sa, far_sq), abs=5e-5), d
        assert side["Z"] == pytest.approx((z_sa, z_sq), abs=5e-5), d


def test_kit_inv_1_geometry(kit):
    """The kit's inv_1 as drawn: SA = SB = 0.26 um, contact centres 0.135 um from the gate."""
    mag = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / "sky130_fd_sc_hd__inv_1.mag"
    lay = read_mag(mag)
    assert math.isclose(lay.unit_um, UNIT)
    for g in find_gates(lay, str(mag)):
        assert (um(g.lo.distance), um(g.hi.distance)) == pytest.approx((0.26, 0.26))
        assert g.lo.squares == pytest.approx(0.135 / um(g.width))


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_layouts_extract_our_way(kit, tmp_path, name):
    """The kit's own layouts go through the same extraction: every device gets the parameters."""
    cell = f"sky130_fd_sc_hd__{name}"
    mag = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    ex = extract(kit, mag, tmp_path / "p.spice", tmp_path / "r.spice")
    net = read_netlist(ex.rc, cell)
    assert net.devices
    for d in net.devices:
        assert 0.26 <= d.params["sa"] and 0.26 <= d.params["sb"], d
        assert {"nrd", "nrs"} <= set(d.params)
