"""Layout of bw_inv_1: drawing from Tcl, conventions, Magic and KLayout DRC, planted faults."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from benchwire.errors import ToolError
from benchwire.layout import drc_stage, stage
from benchwire.layout.drc import (UNTAPPED_CELL_RULES, klayout_drc, magic_drc, parse_lyrdb,
                                  parse_magic_drc, rule_name)
from benchwire.layout.magic import draw_cell, normalise_mag

CELL = "bw_inv_1"
CASES = Path(__file__).parent / "cases" / "layout"

#: drc(full) rules a lone cell without well taps must break, and nothing else:
#: nwell without a metal-connected N+ tap, N-diff to P-tap and P-diff to
#: N-tap latch-up distances.
ALLOWED_FULL = {"nwell.4", "LU.2", "LU.3"}

#: Internal units per micron of a "magscale 1 2" sky130A .mag.
UNITS_PER_UM = 200


def cell_folder(root: Path) -> Path:
    return root / "cells" / "sky130A" / CELL


@pytest.fixture(scope="module")
def mag(root) -> Path:
    return cell_folder(root) / f"{CELL}.mag"


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory, kit, root, make_run) -> Path:
    """A scratch checkout holding only the cell's Tcl, laid out by the layout stage."""
    tmp = tmp_path_factory.mktemp("layout_root")
    dst = cell_folder(tmp)
    dst.mkdir(parents=True)
    shutil.copyfile(cell_folder(root) / f"{CELL}.tcl", dst / f"{CELL}.tcl")
    assert stage.main(make_run(tmp, (CELL,))) == 0
    return tmp


def test_stage_regenerates_identical_mag(regenerated, mag):
    assert (cell_folder(regenerated) / f"{CELL}.mag").read_bytes() == mag.read_bytes()


def test_second_draw_is_identical(kit, root, tmp_path, mag):
    out = draw_cell(kit, cell_folder(root) / f"{CELL}.tcl", tmp_path / f"{CELL}.mag")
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


def test_mag_follows_hd_conventions(mag):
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
    ports = _ports(text)
    assert ports == {
        "A": ("locali", 1, "signal", "input"),
        "VGND": ("metal1", 2, "ground", "bidirectional"),
        "VNB": ("pwell", 3, "ground", "bidirectional"),
        "VPB": ("nwell", 4, "power", "bidirectional"),
        "VPWR": ("metal1", 5, "power", "bidirectional"),
        "Y": ("locali", 6, "signal", "output"),
    }


def test_magic_drc_fast_is_clean(kit, mag):
    report = magic_drc(kit, mag, "drc(fast)")
    assert report.counts == {}, report.summary()


def test_magic_drc_full_only_untapped_cell_rules(kit, mag):
    report = magic_drc(kit, mag, "drc(full)")
    assert set(report.rules) == ALLOWED_FULL, report.summary()
    assert report.unexpected(ALLOWED_FULL) == {}
    assert set(UNTAPPED_CELL_RULES) == ALLOWED_FULL


def test_klayout_drc_is_clean(kit, mag):
    report = klayout_drc(kit, mag)
    assert report.tool == "klayout"
    for switch in ("feol=true", "beol=true", "offgrid=true"):
        assert switch in report.style
    assert report.total == 0, report.summary()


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


def test_drc_stage_passes_on_committed_cell(kit, root, capsys, make_run):
    assert drc_stage.main(make_run(root, (CELL,))) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out and "nwell.4" in out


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
