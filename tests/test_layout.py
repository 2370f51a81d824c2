"""Layout of every cell: drawing from Tcl, conventions, routing grid, Magic and KLayout DRC,
abutment, planted faults."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from benchwire.cells import CELLS, Cell
from benchwire.errors import ToolError
from benchwire.layout import drc_stage, stage
from benchwire.layout.abut import PATTERN, ROWS, abutment_drc, parse_placements, row_order
from benchwire.layout.drc import (UNTAPPED_CELL_RULES, klayout_drc, magic_drc, parse_lyrdb,
                                  parse_magic_drc, rule_name)
from benchwire.layout.magic import draw_cell, normalise_mag
from benchwire.layout.tracks import read_tracks, track_points, tracks_file
from benchwire.pool import run_pool

CELL = "bw_inv_1"
CASES = Path(__file__).parent / "cases" / "layout"

#: drc(full) rules a lone cell without well taps must break, and nothing else:
#: nwell without a metal-connected N+ tap, N-diff to P-tap and P-diff to
#: N-tap latch-up distances.
ALLOWED_FULL = {"nwell.4", "LU.2", "LU.3"}

#: Internal units per micron of a "magscale 1 2" sky130A .mag.
UNITS_PER_UM = 200

#: Power pins in sky130_fd_sc_hd port order: layer, use, class.
PG_PORTS = {
    "VGND": ("metal1", "ground", "bidirectional"),
    "VNB": ("pwell", "ground", "bidirectional"),
    "VPB": ("nwell", "power", "bidirectional"),
    "VPWR": ("metal1", "power", "bidirectional"),
}

#: Magic types that carry li1 (locali and the contacts drawn with it).
LI_TYPES = ("locali", "polycont", "ndiffc", "pdiffc", "viali")


def cell_folder(root: Path, name: str = CELL) -> Path:
    return root / "cells" / "sky130A" / name


def expected_ports(cell: Cell) -> dict[str, tuple[str, int, str, str]]:
    """sky130_fd_sc_hd order: inputs alphabetically, VGND, VNB, VPB, VPWR, then the outputs."""
    assert [p.name for p in cell.pg_pins] == list(PG_PORTS)
    order = sorted(p.name for p in cell.inputs) + list(PG_PORTS) + [p.name for p in cell.outputs]
    out = {}
    for index, name in enumerate(order, 1):
        if name in PG_PORTS:
            layer, use, cls = PG_PORTS[name]
        else:
            layer, use, cls = "locali", "signal", cell.pin(name).direction.value
        out[name] = (layer, index, use, cls)
    return out


@pytest.fixture(scope="module", params=list(CELLS))
def cell(request) -> Cell:
    return CELLS[request.param]


@pytest.fixture(scope="module")
def mag(root, cell) -> Path:
    return cell_folder(root, cell.name) / f"{cell.name}.mag"


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory, kit, root, make_run, cell) -> Path:
    """A scratch checkout holding only the cell's Tcl, laid out by the layout stage."""
    tmp = tmp_path_factory.mktemp(f"layout_root_{cell.name}")
    dst = cell_folder(tmp, cell.name)
    dst.mkdir(parents=True)
    shutil.copyfile(cell_folder(root, cell.name) / f"{cell.name}.tcl", dst / f"{cell.name}.tcl")
    assert stage.main(make_run(tmp, (cell.name,))) == 0
    return tmp


#: Pool workers for the per-cell DRC runs (the machine is shared).
DRC_WORKERS = 3


def _drc_task(task):
    """The drc stage's three checks on one layout (a pool task): report and disallowed errors each."""
    kit, mag = task
    fast, full, kl = drc_stage.check_cell(kit, mag)
    return {"fast": fast, "full": full, "klayout": kl}


@pytest.fixture(scope="module")
def all_drc(kit, root) -> dict[str, dict]:
    """:func:`_drc_task` on every committed cell, run side by side."""
    tasks = [(kit, cell_folder(root, name) / f"{name}.mag") for name in CELLS]
    return dict(zip(CELLS, run_pool(_drc_task, tasks, workers=DRC_WORKERS)))


@pytest.fixture(scope="module")
def drc_reports(all_drc, cell):
    return all_drc[cell.name]


@pytest.fixture(scope="module")
def li1_tracks(kit):
    return read_tracks(tracks_file(kit))


def test_stage_regenerates_identical_mag(regenerated, mag, cell):
    assert (cell_folder(regenerated, cell.name) / f"{cell.name}.mag").read_bytes() == mag.read_bytes()


def test_second_draw_is_identical(kit, root, tmp_path, mag, cell):
    out = draw_cell(kit, cell_folder(root, cell.name) / f"{cell.name}.tcl", tmp_path / f"{cell.name}.mag")
    assert out.read_bytes() == mag.read_bytes()


def test_timestamp_is_normalised(mag):
    text = mag.read_text()
    assert re.search(r"^timestamp 1$", text, re.M)
    assert normalise_mag("magic\ntimestamp 1797433273\n") == "magic\ntimestamp 1\n"
    with pytest.raises(ToolError):
        normalise_mag("not a layout\n")


def _layers(text: str) -> dict[str, list[tuple[int, int, int, int]]]:
    out: dict[str, list[tuple[int, int, int, int]]] = {}
    layer = None
    for line in text.splitlines():
        m = re.match(r"^<< (\w+) >>$", line)
        if m:
            layer = m.group(1)
            continue
        if line.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return out


def _ports(text: str) -> dict[str, tuple[str, int, str, str]]:
    lines = text.splitlines()
    out = {}
    for i, line in enumerate(lines):
        if line.startswith("flabel "):
            tok = line.split()
            port = lines[i + 1].split()
            assert port[0] == "port"
            out[tok[-1]] = (tok[1], int(port[1]), port[3], port[4])
    return out


def _label_boxes(text: str) -> dict[str, tuple[int, int, int, int]]:
    return {line.split()[-1]: tuple(int(v) for v in line.split()[2:6])
            for line in text.splitlines() if line.startswith("flabel ")}


def test_expected_ports_follow_the_cell():
    nand2 = expected_ports(CELLS["bw_nand2_1"])
    assert {n: v[1] for n, v in nand2.items()} == {"A": 1, "B": 2, "VGND": 3, "VNB": 4, "VPB": 5, "VPWR": 6, "Y": 7}
    assert nand2["B"] == ("locali", 2, "signal", "input")
    assert expected_ports(CELLS["bw_buf_1"])["X"] == ("locali", 6, "signal", "output")


def test_mag_follows_hd_conventions(mag, cell):
    text = mag.read_text()
    assert "magscale 1 2" in text
    m = re.search(r"^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)$", text, re.M)
    assert m
    x0, y0, x1, y1 = map(int, m.groups())
    assert (x0, y0) == (0, 0)
    assert y1 == round(2.72 * UNITS_PER_UM)
    assert x1 % round(0.46 * UNITS_PER_UM) == 0 and x1 > 0
    for prop in ("LEFclass CORE", "LEFsite unithd"):
        assert f"string {prop}" in text
    layers = _layers(text)
    rail = round(0.24 * UNITS_PER_UM)
    for band in ((-rail, rail), (y1 - rail, y1 + rail)):
        # metal1 is split around the mcon (viali) cuts, which imply metal1
        tiles = [r for lay in ("metal1", "viali") for r in layers[lay]
                 if band[0] <= r[1] and r[3] <= band[1]]
        assert min(r[0] for r in tiles) == 0 and max(r[2] for r in tiles) == x1
        assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in tiles) == x1 * 2 * rail
    nwell = layers["nwell"]
    assert min(r[1] for r in nwell) <= y1 // 2 and max(r[3] for r in nwell) >= y1
    assert "scnmos" in layers and "scpmoshvt" in layers
    # the full port list, in order, with the hd use and class
    ports = _ports(text)
    assert ports == expected_ports(cell)
    assert sorted(ports, key=lambda n: ports[n][1]) == list(expected_ports(cell))
    if cell.name == CELL:
        assert ports == {
            "A": ("locali", 1, "signal", "input"),
            "VGND": ("metal1", 2, "ground", "bidirectional"),
            "VNB": ("pwell", 3, "ground", "bidirectional"),
            "VPB": ("nwell", 4, "power", "bidirectional"),
            "VPWR": ("metal1", 5, "power", "bidirectional"),
            "Y": ("locali", 6, "signal", "output"),
        }


def test_hd_tracks_file_gives_the_li1_grid(kit, li1_tracks):
    assert tracks_file(kit).name == "tracks.info"
    x, y = li1_tracks[("li1", "X")], li1_tracks[("li1", "Y")]
    assert (x.offset_um, x.pitch_um) == (0.23, 0.46)
    assert (y.offset_um, y.pitch_um) == (0.17, 0.34)


def test_signal_pins_on_li1_routing_grid(mag, cell, li1_tracks):
    """Each signal pin's label box holds an li1 track point, and li1 is drawn under it."""
    text = mag.read_text()
    boxes = _label_boxes(text)
    li = [r for lay in LI_TYPES for r in _layers(text).get(lay, [])]
    for pin in cell.pins:
        x0, y0, x1, y1 = (v / UNITS_PER_UM for v in boxes[pin.name])
        points = track_points(li1_tracks, "li1", (x0, y0, x1, y1))
        assert points, f"{cell.name} pin {pin.name} box {(x0, y0, x1, y1)} holds no li1 track point"
        under = [(x, y) for x, y in points
                 if any(r[0] <= x * UNITS_PER_UM <= r[2] and r[1] <= y * UNITS_PER_UM <= r[3] for r in li)]
        assert under, f"{cell.name} pin {pin.name}: no li1 under its track points {points}"


def test_track_points_limits(li1_tracks):
    # a box reaching the track (edge included) holds it; 5 nm short of it does not
    assert track_points(li1_tracks, "li1", (0.145, 1.13, 0.23, 1.30)) == [(0.23, 1.19)]
    assert track_points(li1_tracks, "li1", (0.145, 1.13, 0.225, 1.30)) == []
    assert track_points(li1_tracks, "li1", (0.0, 0.0, 0.92, 0.52)) == [
        (0.23, 0.17), (0.23, 0.51), (0.69, 0.17), (0.69, 0.51)]
    with pytest.raises(ToolError, match="met9"):
        track_points(li1_tracks, "met9", (0, 0, 1, 1))


def test_bad_tracks_file_raises_naming_it(tmp_path):
    bad = tmp_path / "tracks.info"
    bad.write_text("li1 X 0.23 0.46\nli1 Z 0.17 0.34\n")
    with pytest.raises(ToolError, match=r"tracks\.info:2"):
        read_tracks(bad)
    bad.write_text("li1 X 0.23 0\n")
    with pytest.raises(ToolError, match="pitch"):
        read_tracks(bad)
    bad.write_text("")
    with pytest.raises(ToolError, match="no track lines"):
        read_tracks(bad)
    with pytest.raises(ToolError, match="absent.info"):
        read_tracks(tmp_path / "absent.info")


def test_magic_drc_fast_is_clean(drc_reports):
    report, bad = drc_reports["fast"]
    assert report.style == "drc(fast)"
    assert report.counts == {} and bad == {}, report.summary()


def test_magic_drc_full_only_untapped_cell_rules(drc_reports):
    report, bad = drc_reports["full"]
    assert report.style == "drc(full)"
    assert set(report.rules) == ALLOWED_FULL, report.summary()
    assert report.unexpected(ALLOWED_FULL) == {} and bad == {}
    assert set(UNTAPPED_CELL_RULES) == ALLOWED_FULL


def test_klayout_drc_is_clean(drc_reports):
    report, bad = drc_reports["klayout"]
    assert report.tool == "klayout"
    for switch in ("feol=true", "beol=true", "offgrid=true"):
        assert switch in report.style
    assert report.total == 0 and bad == {}, report.summary()


# --- abutment -------------------------------------------------------------


def test_all_cells_abut_clean(kit, root):
    mags = [cell_folder(root, name) / f"{name}.mag" for name in CELLS]
    rep = abutment_drc(kit, mags)
    assert rep.drc.counts == {}, rep.drc.summary()
    assert [(p.cell, p.orient, p.y // p.height) for p in rep.placements] == row_order(list(CELLS))
    # butted at their FIXED_BBOX widths: in each row every instance starts where the last ends
    height = round(2.72 * UNITS_PER_UM)
    for row, _ in ROWS:
        places = [p for p in rep.placements if p.y == row * height]
        assert len(places) == len(PATTERN) * len(CELLS) and places[0].x == 0
        for a, b in zip(places, places[1:]):
            assert b.x == a.x + a.width
    widths = {p.cell: p.width for p in rep.placements}
    assert widths["bw_inv_1"] == round(1.38 * UNITS_PER_UM)


@pytest.fixture(scope="module")
def abut_cases(tmp_path_factory, kit) -> dict[str, Path]:
    tmp = tmp_path_factory.mktemp("abut")
    return {name: draw_cell(kit, CASES / f"{name}.tcl", tmp / f"{name}.mag")
            for name in ("bad_abut_edge", "bad_abut_top", "ok_abut_edge")}


@pytest.mark.parametrize("case, faults", [
    # 0.10 um from the right edge: the mirror beside it, once per row
    ("bad_abut_edge", len(ROWS)),
    # 0.10 um from the top edge: the flipped row above, once per copy
    ("bad_abut_top", len(PATTERN)),
])
def test_abutment_fault_clean_alone_fails_abutted(kit, abut_cases, root, case, faults):
    bad = abut_cases[case]
    assert magic_drc(kit, bad, "drc(fast)").counts == {}
    rep = abutment_drc(kit, [bad])
    assert rep.drc.counts == {"poly.2": faults}, rep.drc.summary()
    # and beside a cell of the set
    inv = cell_folder(root) / f"{CELL}.mag"
    assert abutment_drc(kit, [inv, bad]).drc.counts.get("poly.2", 0) >= faults


def test_abutment_limit_case_passes(kit, abut_cases):
    ok = abut_cases["ok_abut_edge"]
    assert magic_drc(kit, ok, "drc(fast)").counts == {}
    # 0.105 um from the right, top and bottom edges: mirrored and flipped
    # neighbours are exactly 0.21 um away
    rep = abutment_drc(kit, [ok])
    assert rep.drc.counts == {}, rep.drc.summary()
    assert [p.orient for p in rep.placements] == ["N", "N", "FN", "N", "FS", "FS", "S", "FS", "FS", "FS", "S", "FS"]
    assert [p.y for p in rep.placements[::4]] == [0, 544, -544]


def test_abutment_bad_input(kit, bad_mags, abut_cases, root, tmp_path):
    no_bbox = bad_mags["bad_poly_spacing"]
    with pytest.raises(ToolError, match=re.escape(str(no_bbox)) + ".*FIXED_BBOX"):
        abutment_drc(kit, [no_bbox])
    with pytest.raises(ToolError, match="nothere.mag"):
        abutment_drc(kit, [tmp_path / "nothere.mag"])
    with pytest.raises(ToolError, match="twice"):
        abutment_drc(kit, [no_bbox, no_bbox])
    with pytest.raises(ToolError, match="at least one"):
        abutment_drc(kit, [])
    with pytest.raises(ToolError, match="style"):
        abutment_drc(kit, [no_bbox], "fast; quit")
    # a cell of another height cannot share the rows
    short = tmp_path / "short_cell.mag"
    short.write_text(abut_cases["ok_abut_edge"].read_text().replace(" 184 544", " 184 500"))
    with pytest.raises(ToolError, match="height"):
        abutment_drc(kit, [cell_folder(root) / f"{CELL}.mag", short])


def test_row_order_and_placement_parser():
    assert row_order(["a", "b"])[:8] == [("a", "N", 0), ("a", "N", 0), ("a", "FN", 0), ("a", "N", 0),
                                         ("b", "N", 0), ("b", "N", 0), ("b", "FN", 0), ("b", "N", 0)]
    assert row_order(["a"])[4:] == [("a", "FS", 1), ("a", "FS", 1), ("a", "S", 1), ("a", "FS", 1),
                                    ("a", "FS", -1), ("a", "FS", -1), ("a", "S", -1), ("a", "FS", -1)]
    text = "noise\nBW_PLACE\tbw_inv_1\tN\t0\t0\t276\t544\nBW_PLACE\tbw_inv_1\tS\t276\t-544\t276\t544\n"
    places = parse_placements(text, Path("row"))
    assert [(p.cell, p.orient, p.x, p.y, p.width, p.height) for p in places] == [
        ("bw_inv_1", "N", 0, 0, 276, 544), ("bw_inv_1", "S", 276, -544, 276, 544)]
    with pytest.raises(ToolError, match="row"):
        parse_placements("BW_PLACE\tbw_inv_1\tR90\t0\t0\t276\t544\n", Path("row"))


# --- planted DRC faults and the drc stage -----------------------------------


@pytest.fixture(scope="module")
def bad_mags(tmp_path_factory, kit) -> dict[str, Path]:
    tmp = tmp_path_factory.mktemp("bad")
    return {name: draw_cell(kit, CASES / f"{name}.tcl", tmp / f"{name}.mag")
            for name in ("bad_poly_spacing", "bad_met1_width")}


@pytest.mark.parametrize("case, magic_rule, klayout_rule", [
    ("bad_poly_spacing", "poly.2", "poly.2"),
    ("bad_met1_width", "met1.1", "m1.1"),
])
def test_drc_catches_planted_faults(kit, bad_mags, case, magic_rule, klayout_rule):
    for style in ("drc(fast)", "drc(full)"):
        report = magic_drc(kit, bad_mags[case], style)
        assert report.counts.get(magic_rule, 0) >= 1, report.summary()
    kl = klayout_drc(kit, bad_mags[case])
    assert kl.counts.get(klayout_rule, 0) >= 1, kl.summary()


def test_drc_stage_fails_on_planted_fault(kit, bad_mags, tmp_path, capsys, make_run):
    dst = cell_folder(tmp_path)
    dst.mkdir(parents=True)
    shutil.copyfile(bad_mags["bad_poly_spacing"], dst / f"{CELL}.mag")
    assert drc_stage.main(make_run(tmp_path, (CELL,))) == 1
    out = capsys.readouterr().out
    assert "FAIL magic drc(fast): poly.2" in out
    assert "FAIL magic drc(full): poly.2" in out, "drc(full) waives only the untapped-cell rules"


def test_drc_stage_passes_on_committed_cell(kit, root, capsys, make_run):
    """The untapped-cell rules are named once, printed with their counts per cell, and pass."""
    assert drc_stage.main(make_run(root, (CELL,))) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out and "nwell.4" in out
    assert f"drc: {drc_stage.waiver_line()}" in out
    waived = re.search(rf"^drc: {CELL}: waived magic drc\(full\): (.*)$", out, re.M)
    assert waived and set(re.findall(r"([\w.]+) x\d+", waived.group(1))) <= UNTAPPED_CELL_RULES
    assert "waived magic drc(fast)" not in out and "waived klayout" not in out


def test_bad_tcl_source_raises_tool_error_naming_it(kit, tmp_path):
    src = CASES / "bad_layer_name.tcl"
    with pytest.raises(ToolError, match=re.escape(str(src))):
        draw_cell(kit, src, tmp_path / "bad.mag")
    assert not (tmp_path / "bad.mag").exists()


def test_missing_sources_raise(kit, tmp_path):
    with pytest.raises(ToolError, match="nothere.tcl"):
        draw_cell(kit, tmp_path / "nothere.tcl", tmp_path / "x.mag")
    with pytest.raises(ToolError, match="nothere.mag"):
        magic_drc(kit, tmp_path / "nothere.mag", "drc(fast)")
    with pytest.raises(ToolError, match="style"):
        magic_drc(kit, tmp_path / "nothere.mag", "fast; quit")


def test_rule_name_and_parsers():
    assert rule_name("poly spacing < 0.21um (poly.2)") == "poly.2"
    assert rule_name("poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a)") == "licon.9 + psdm.5a"
    assert rule_name("no id here") == "no id here"
    text = "noise\nBW_RULE\tpoly spacing < 0.21um (poly.2)\t3\nBW_RULE\tLocal interconnect width (li.1)\t1\n"
    rep = parse_magic_drc(text, Path("x.mag"), "drc(fast)")
    assert rep.counts == {"poly.2": 3, "li.1": 1} and rep.total == 4
    assert rep.unexpected({"li.1"}) == {"poly.2": 3}
    with pytest.raises(ToolError):
        parse_magic_drc("BW_RULE\tbroken\n", Path("x.mag"), "drc(fast)")


def test_parse_lyrdb_counts_markers():
    rep = parse_lyrdb((CASES / "two_markers.lyrdb").read_text(), Path("sample.gds"))
    assert rep.counts == {"poly.2": 2, "m1.1": 1}
    assert rep.total == 3
    assert "li.1" not in rep.messages
    with pytest.raises(ToolError, match="sample.gds"):
        parse_lyrdb("<not-closed", Path("sample.gds"))
