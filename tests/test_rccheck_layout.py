"""The plain and RC netlists against a fresh Magic extraction of the layout (lvs/layoutref.py):
committed cells pass; patches on copies of the committed netlists are named, each alone, just past
the tolerance on each side, and pass just inside."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

import benchwire.lvs.layoutref as layoutref
from benchwire.cells import CELLS, get_cell
from benchwire.characterize.flow import characterize_cells
from benchwire.errors import ToolError
from benchwire.lvs.layoutref import check_layout
from benchwire.lvs.rccheck import RcMismatchError

ROOT = Path(__file__).resolve().parents[1]
INV = "bw_inv_1"
TOL = "tolerance \u00b10.005 aF"


def folder(cell: str) -> Path:
    return ROOT / "cells" / "sky130A" / cell


def ref(cell: str = INV) -> str:
    return f"the fresh extraction of {cell}.mag"


def copy(tmp_path: Path, cell: str, kind: str, edit=lambda text: text) -> Path:
    """A copy of the committed ``<cell>.spice`` (kind "plain") or ``.rc.spice`` (kind "rc"), edited."""
    name = f"{cell}.rc.spice" if kind == "rc" else f"{cell}.spice"
    dest = tmp_path / kind / name
    dest.parent.mkdir(parents=True, exist_ok=True)
    text = (folder(cell) / name).read_text()
    new = edit(text)
    assert new != text or edit.__name__ == "<lambda>", "the patch changed nothing"
    dest.write_text(new)
    return dest


def check(kit, tmp_path: Path, cell: str = INV, rc=None, plain=None):
    """check_layout of the given copies (the committed netlists where None)."""
    return check_layout(kit, cell, rc or folder(cell) / f"{cell}.rc.spice", plain or folder(cell) / f"{cell}.spice",
                        folder(cell) / f"{cell}.mag")


def caps_of(cell: str) -> list[tuple[str, str, str]]:
    """(name, net, net) of each capacitor line of the committed RC netlist."""
    text = (folder(cell) / f"{cell}.rc.spice").read_text()
    return re.findall(r"^(C\d+) (\S+) (\S+) \S+$", text, re.M)


def shift(aF: dict[str, float]):
    """An edit adding ``aF[name]`` attofarad to each named capacitor (values written in fF)."""
    def edit(text: str) -> str:
        def one(m):
            if m.group(1) not in aF:
                return m.group(0)
            value = float(m.group(3)) + aF[m.group(1)] / 1000
            return f"{m.group(1)} {m.group(2)} {value:.10g}f"
        return re.sub(r"^(C\d+) (\S+ \S+) ([\d.]+)f$", one, text, flags=re.M)
    return edit


def totals(cell: str) -> dict[str, float]:
    """Each net's total of the committed RC netlist, aF, summed by hand from the lines."""
    out: dict[str, float] = {}
    text = (folder(cell) / f"{cell}.rc.spice").read_text()
    for a, b, v in re.findall(r"^C\d+ (\S+) (\S+) ([\d.]+)f$", text, re.M):
        for n in (a, b):
            out[n] = out.get(n, 0.0) + float(v) * 1000
    return out


def cap_line(cell: str, a: str, b: str) -> tuple[str, float]:
    """The capacitor line between nets ``a`` and ``b`` of the committed RC netlist and its value (aF)."""
    text = (folder(cell) / f"{cell}.rc.spice").read_text()
    found = re.findall(rf"^(C\d+ {re.escape(a)} {re.escape(b)} ([\d.]+)f)$", text, re.M)
    assert len(found) == 1, (cell, a, b)
    return found[0][0], float(found[0][1]) * 1000


def internal_net(cell: str) -> str:
    """A net of the committed RC netlist that is no port (Magic names it ``a_<x>_<y>#``)."""
    return next(n for _, a, b in caps_of(cell) for n in (a, b) if n.startswith("a_"))


@pytest.mark.parametrize("cell", list(CELLS))
def test_committed_netlists_equal_a_fresh_extraction(kit, tmp_path, cell):
    res = check(kit, tmp_path, cell)
    assert res.ok and res.mismatches == ()
    assert res.nets == len(totals(cell)) and res.pairs == len(caps_of(cell)) > 0
    assert res.largest_net[1] == 0.0


# --- capacitance per net, just past each side and just inside -------------------------------------

NETS = [(INV, n) for n in ("A", "Y", "VGND", "VPWR", "VNB", "VPB")] + [("bw_nand2_1", internal_net("bw_nand2_1"))]


def two_caps_on(cell: str, net: str) -> tuple[str, str]:
    """Two capacitors of ``net`` (their other nets differ: a net pair has one capacitor)."""
    names = [c for c, a, b in caps_of(cell) if net in (a, b) and a != b]
    assert len(names) >= 2
    return names[0], names[1]


@pytest.mark.parametrize("cell, net", NETS)
@pytest.mark.parametrize("sign, word", [(1, "+"), (-1, "-")])
def test_one_net_just_past_fails_naming_it_and_no_other(kit, tmp_path, cell, net, sign, word):
    # two capacitors of the net each 0.00275 aF: the net 0.0055 aF past 0.005 aF, each other net and
    # each capacitor 0.00275 aF, inside
    c1, c2 = two_caps_on(cell, net)
    res = check(kit, tmp_path, cell, rc=copy(tmp_path, cell, "rc", shift({c1: sign * 0.00275, c2: sign * 0.00275})))
    total = totals(cell)[net]
    assert res.mismatches == (f"{cell}.rc.spice: net {net} total C {total + sign * 0.0055:.4f} aF, {ref(cell)} "
                              f"{total:.4f} aF (difference {word}0.0055 aF), {TOL}",)


@pytest.mark.parametrize("cell, net", NETS)
@pytest.mark.parametrize("sign", [1, -1])
def test_one_net_just_inside_passes(kit, tmp_path, cell, net, sign):
    c1, c2 = two_caps_on(cell, net)
    res = check(kit, tmp_path, cell, rc=copy(tmp_path, cell, "rc", shift({c1: sign * 0.00225, c2: sign * 0.00225})))
    assert res.ok, res.mismatches
    assert res.largest_net == (net, pytest.approx(sign * 0.0045e-18, abs=1e-30))


# --- capacitance per net pair ---------------------------------------------------------------------

@pytest.mark.parametrize("sign, word", [(1, "+"), (-1, "-")])
def test_one_capacitor_just_past_fails_naming_it_and_no_net(kit, tmp_path, sign, word):
    # A-Y 0.0055 aF past; A-VGND and VGND-Y back by 0.002 aF: nets A and Y 0.0035, VGND 0.004 aF
    (ay, c_ay), (ag, _), (gy, _) = (cap_line(INV, *p) for p in (("A", "Y"), ("A", "VGND"), ("VGND", "Y")))
    ay, ag, gy = (line.split()[0] for line in (ay, ag, gy))
    res = check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", shift({ay: sign * 0.0055, ag: -sign * 0.002,
                                                                    gy: -sign * 0.002})))
    assert res.mismatches == (f"{INV}.rc.spice: capacitor A-Y {c_ay + sign * 0.0055:.4f} aF, {ref()} {c_ay:.4f} aF "
                              f"(difference {word}0.0055 aF), {TOL}",)
    inside = shift({ay: sign * 0.0045, ag: -sign * 0.002, gy: -sign * 0.002})
    assert check(kit, tmp_path / "in", rc=copy(tmp_path / "in", INV, "rc", inside)).ok


def test_capacitor_times_100_fails(kit, tmp_path):
    """The measured case: VNB-Y (the output's largest capacitor) x100 moved every value of the cell and
    passed every stage."""
    line, c = cap_line(INV, "VNB", "Y")
    res = check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", x100(line)))
    t, d = totals(INV), 99 * c
    assert res.mismatches == (
        f"{INV}.rc.spice: net VNB total C {t['VNB'] + d:.4f} aF, {ref()} {t['VNB']:.4f} aF (difference +{d:.4f} aF), "
        + TOL,
        f"{INV}.rc.spice: net Y total C {t['Y'] + d:.4f} aF, {ref()} {t['Y']:.4f} aF (difference +{d:.4f} aF), " + TOL,
        f"{INV}.rc.spice: capacitor VNB-Y {100 * c:.4f} aF, {ref()} {c:.4f} aF (difference +{d:.4f} aF), " + TOL)


def x100(line: str):
    """An edit multiplying the capacitor ``line`` by 100."""
    name, a, b, value = line.split()
    def edit(text: str) -> str:
        return text.replace(line + "\n", f"{name} {a} {b} {float(value[:-1]) * 100:.10g}f\n")
    return edit


def test_capacitor_dropped_fails(kit, tmp_path):
    line, c = cap_line(INV, "A", "Y")
    t = totals(INV)

    def drop(text: str) -> str:
        return text.replace(line + "\n", "")
    res = check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", drop))
    assert res.mismatches == (
        f"{INV}.rc.spice: net A total C {t['A'] - c:.4f} aF, {ref()} {t['A']:.4f} aF (difference -{c:.4f} aF), {TOL}",
        f"{INV}.rc.spice: net Y total C {t['Y'] - c:.4f} aF, {ref()} {t['Y']:.4f} aF (difference -{c:.4f} aF), {TOL}",
        f"{INV}.rc.spice: no capacitor A-Y, {ref()} has {c:.4f} aF")


def test_net_without_capacitance_and_net_not_in_the_layout_fail_naming_them(kit, tmp_path):
    def drop_vpb(text: str) -> str:
        return re.sub(r"^C\d+ (\S+ VPB|VPB \S+) \S+\n", "", text, flags=re.M)
    gone = check(kit, tmp_path, rc=copy(tmp_path / "gone", INV, "rc", drop_vpb))
    assert f"{INV}.rc.spice: net VPB carries no capacitance, {ref()} {totals(INV)['VPB']:.4f} aF" in gone.mismatches
    assert len(gone.mismatches) == 1 + 5 + 5  # VPB, its 5 neighbours' totals, its 5 capacitors

    def extra_net(text: str) -> str:
        return text.replace(".ends", "C15 A zz_net 0.01f\n.ends")
    extra = check(kit, tmp_path, rc=copy(tmp_path / "extra", INV, "rc", extra_net))
    assert extra.mismatches == (
        f"{INV}.rc.spice: net A total C {totals(INV)['A'] + 10:.4f} aF, {ref()} {totals(INV)['A']:.4f} aF "
        f"(difference +10.0000 aF), {TOL}",
        f"{INV}.rc.spice: net zz_net carries 10.0000 aF, not a net of {ref()}",
        f"{INV}.rc.spice: capacitor A-zz_net 10.0000 aF, {ref()} has none")


# --- device parameters ----------------------------------------------------------------------------

#: bw_inv_1's pfet line as Magic wrote it, its name and nets, and its parameters (every one Magic writes).
PFET_LINE = re.search(r"^X\d+ .*pfet.*$", (folder(INV) / f"{INV}.rc.spice").read_text(), re.M).group(0)
PFET_NAME, *PFET_NETS = PFET_LINE.split()[:5]
PFET = dict(p.split("=") for p in PFET_LINE.split()[6:])
#: Parameters with a value other than 0 (a zero one must stay exactly 0: tests/test_capcheck.py).
NONZERO = [k for k, v in PFET.items() if float(v) != 0.0]
#: A parameter the extraction does not write.
UNWRITTEN = next(k for k in ("sa", "sb", "sd", "nrd", "nrs", "mult") if k not in PFET)


def with_param(key: str, value: str):
    def edit(text: str) -> str:
        assert text.count(PFET_LINE) == 1
        return text.replace(PFET_LINE, re.sub(rf" {key}=\S+", f" {key}={value}", PFET_LINE))
    return edit


@pytest.mark.parametrize("key", NONZERO)
@pytest.mark.parametrize("factor, relative", [(1 + 1.1e-6, "+1.1e-06"), (1 - 1.1e-6, "-1.1e-06")])
def test_parameter_just_past_fails_naming_device_and_parameter(kit, tmp_path, key, factor, relative):
    value = f"{float(PFET[key]) * factor:.10g}"
    res = check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", with_param(key, value)))
    back = "-1.1e-06" if relative[0] == "+" else "+1.1e-06"
    assert res.mismatches == (
        f"{INV}.rc.spice: device {PFET_NAME} {key}={value}, {ref()} {key}={PFET[key]} ({relative} relative), "
        "tolerance 1e-06 relative",
        # the plain netlist (the one LVS passed) against the simulated one, relative to the latter
        f"{INV}.spice: device {PFET_NAME} {key}={PFET[key]}, {INV}.rc.spice {key}={value} ({back} relative), "
        "tolerance 1e-06 relative")


@pytest.mark.parametrize("key", NONZERO)
@pytest.mark.parametrize("factor", [1 + 0.9e-6, 1 - 0.9e-6])
def test_parameter_just_inside_passes(kit, tmp_path, key, factor):
    value = f"{float(PFET[key]) * factor:.10g}"
    assert check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", with_param(key, value))).ok


def test_parameter_of_the_layout_absent_from_the_netlists_fails(kit, tmp_path):
    """What a fresh extraction writes that the netlists lack (a parameter another extraction adds) fails."""
    ps = f"ps={PFET['ps']}"

    def drop_ps(text: str) -> str:
        return text.replace(PFET_LINE, PFET_LINE.replace(f" {ps}", ""))
    rc_only = check(kit, tmp_path, rc=copy(tmp_path / "rc_only", INV, "rc", drop_ps))
    assert rc_only.mismatches == (f"{INV}.rc.spice: device {PFET_NAME} ps absent, {ref()} {ps}",
                                  f"{INV}.spice: device {PFET_NAME} {ps}, {INV}.rc.spice writes no ps")
    both = check(kit, tmp_path, rc=copy(tmp_path / "both", INV, "rc", drop_ps),
                 plain=copy(tmp_path / "both", INV, "plain", drop_ps))
    assert both.mismatches == (f"{INV}.rc.spice: device {PFET_NAME} ps absent, {ref()} {ps}",
                               f"{INV}.spice: device {PFET_NAME} ps absent, {ref()} {ps}")


def test_parameter_the_layout_does_not_give_fails(kit, tmp_path):
    def add(text: str) -> str:
        return text.replace(PFET_LINE, PFET_LINE + f" {UNWRITTEN}=0.26")
    res = check(kit, tmp_path, rc=copy(tmp_path / "rc", INV, "rc", add),
                plain=copy(tmp_path / "plain", INV, "plain", add))
    assert res.mismatches == (f"{INV}.rc.spice: device {PFET_NAME} {UNWRITTEN}=0.26, {ref()} writes no {UNWRITTEN}",
                              f"{INV}.spice: device {PFET_NAME} {UNWRITTEN}=0.26, {ref()} writes no {UNWRITTEN}")


def test_drain_and_source_swapped_fails_against_the_layout(kit, tmp_path):
    """The schematic comparison takes either order; ad/as and pd/ps belong to a side, so the layout's does not."""
    d, g, s, bulk = PFET_NETS
    wrote, swapped = f"{PFET_NAME} {d} {g} {s} {bulk}", f"{PFET_NAME} {s} {g} {d} {bulk}"

    def swap(text: str) -> str:
        return text.replace(wrote + " ", swapped + " ")
    res = check(kit, tmp_path, rc=copy(tmp_path, INV, "rc", swap))
    assert res.mismatches == (f"{INV}.rc.spice: device {PFET_NAME} nets {swapped[len(PFET_NAME) + 1:]}, {ref()} "
                              f"{wrote[len(PFET_NAME) + 1:]}",
                              f"{INV}.spice: device {PFET_NAME} nets {wrote[len(PFET_NAME) + 1:]}, {INV}.rc.spice "
                              f"{swapped[len(PFET_NAME) + 1:]}")


# --- the plain netlist (what LVS compared) and the RC netlist carry the same devices ----------------

NFET_LINE = re.search(r"^X\d+ .*nfet.*$", (folder(INV) / f"{INV}.rc.spice").read_text(), re.M).group(0)


def test_plain_netlist_parameter_differing_from_the_rc_netlist_fails(kit, tmp_path):
    name, w = NFET_LINE.split()[0], re.search(r" w=(\S+)", NFET_LINE).group(1)
    wider = f"{float(w) * 1.01:.10g}"

    def edit(text: str) -> str:
        return text.replace(NFET_LINE, NFET_LINE.replace(f" w={w}", f" w={wider}"))
    res = check(kit, tmp_path, plain=copy(tmp_path, INV, "plain", edit))
    assert res.mismatches == (
        f"{INV}.spice: device {name} w={wider}, {ref()} w={w} (+0.01 relative), tolerance 1e-06 relative",
        f"{INV}.spice: device {name} w={wider}, {INV}.rc.spice w={w} (+0.01 relative), tolerance 1e-06 relative")


def test_device_missing_from_one_netlist_fails(kit, tmp_path):
    def drop(text: str) -> str:
        return text.replace(PFET_LINE + "\n", "")
    res = check(kit, tmp_path, plain=copy(tmp_path, INV, "plain", drop))
    line = f"no device {PFET_NAME} ({PFET_LINE.split()[5]} {' '.join(PFET_NETS)})"
    assert res.mismatches == (f"{INV}.spice: {line}, {ref()} has it", f"{INV}.spice: {line}, {INV}.rc.spice has it")


def test_capacitor_in_the_plain_netlist_fails(kit, tmp_path):
    line, c = cap_line(INV, "A", "Y")

    def add(text: str) -> str:
        return text.replace(".ends", line + "\n.ends")
    res = check(kit, tmp_path, plain=copy(tmp_path, INV, "plain", add))
    assert res.mismatches == (f"{INV}.spice: net A carries {c:.4f} aF, not a net of {ref()}",
                              f"{INV}.spice: net Y carries {c:.4f} aF, not a net of {ref()}",
                              f"{INV}.spice: capacitor A-Y {c:.4f} aF, {ref()} has none")


# --- one extraction per layout and process; the guard before characterisation ---------------------

def test_layout_is_extracted_once_per_content(kit, tmp_path, monkeypatch):
    calls = []
    real = layoutref.extract

    def counted(*args):
        calls.append(args[1])
        return real(*args)

    monkeypatch.setattr(layoutref, "_FRESH", {})
    monkeypatch.setattr(layoutref, "extract", counted)
    assert check(kit, tmp_path).ok and check(kit, tmp_path).ok
    assert len(calls) == 1
    same = tmp_path / "same" / f"{INV}.mag"
    same.parent.mkdir()
    shutil.copyfile(folder(INV) / f"{INV}.mag", same)
    plain, rc = folder(INV) / f"{INV}.spice", folder(INV) / f"{INV}.rc.spice"
    assert check_layout(kit, INV, rc, plain, same).ok and len(calls) == 1
    other = tmp_path / "other" / f"{INV}.mag"
    other.parent.mkdir()
    text = same.read_text()
    assert "timestamp 1\n" in text
    other.write_text(text.replace("timestamp 1\n", "timestamp 2\n"))
    assert check_layout(kit, INV, rc, plain, other).ok and calls == [folder(INV) / f"{INV}.mag", other]


def test_missing_layout_is_one_line_naming_it(kit, tmp_path):
    with pytest.raises(ToolError) as err:
        check_layout(kit, INV, folder(INV) / f"{INV}.rc.spice", folder(INV) / f"{INV}.spice", tmp_path / f"{INV}.mag")
    assert str(err.value) == f"{tmp_path / INV}.mag: cannot read layout: No such file or directory"


def test_characterize_refuses_the_capacitor_times_100_before_any_run(kit, tmp_path):
    path = copy(tmp_path, INV, "rc", x100(cap_line(INV, "VNB", "Y")[0]))
    with pytest.raises(RcMismatchError) as err:
        characterize_cells(kit, [get_cell(INV)], ROOT, netlists={INV: path})
    msg = str(err.value)
    assert msg.startswith(f"{path}: .subckt {INV} differs from a fresh Magic extraction of the layout ({INV}.mag): "
                          f"{INV}.rc.spice: net VNB total C ")
    assert msg.endswith("(2 more; 'benchwire lvs' lists them)") and "\n" not in msg
