"""bw_nand2_1 and bw_nor2_1 against the kit's drive-1 NAND2 and NOR2 netlists (its SPICE and its CDL):
the same ports, device models, W, L, device count and topology, down to which input sits at the
output end of the series stack; planted differences in a copy of a schematic are each named."""
from __future__ import annotations

import itertools
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from benchwire.spice.models import spice_number
from benchwire.spice.netlist import logical_lines

#: Our cell -> the kit cell of the same function and drive.
KIT_CELL = {"bw_nand2_1": "sky130_fd_sc_hd__nand2_1", "bw_nor2_1": "sky130_fd_sc_hd__nor2_1"}
#: The kit's CDL names the FETs without the library prefix of its SPICE netlist.
PREFIX = "sky130_fd_pr__"
#: Rails and the output: the ends a series stack runs between.
RAILS = ("VGND", "VPWR")


@dataclass(frozen=True)
class Fet:
    """One transistor: model (with the library prefix), terminals, W and L in um."""

    model: str
    ds: frozenset
    gate: str
    bulk: str
    w: float
    l: float


def kit_netlist(kit, kind: str) -> Path:
    if kind == "spice":
        return kit.hd_spice
    return kit.root / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"


def read_fets(text: str, cell: str) -> tuple[tuple[str, ...], list[Fet]]:
    """Ports and transistors of ``.subckt cell``.

    W and L are taken as the netlist's numbers in um: the SPICE netlists give them
    in the models' scale (``.option scale=1e-6``; the kit writes ``w=1e+06u`` for 1),
    the CDL in um. A device with ``m`` or ``mult`` above 1 counts that many times.
    """
    ports: tuple[str, ...] | None = None
    fets: list[Fet] = []
    for line in logical_lines(text):
        tok = line.split()
        if ports is None:
            if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
                ports = tuple(tok[2:])
            continue
        if tok[0].lower() == ".ends":
            return ports, fets
        assert tok[0][0].upper() in "XM", f"{cell}: not a transistor: {line}"
        d, g, s, b, model = tok[1:6]
        params = dict(p.split("=", 1) for p in tok[6:])
        model = model if model.startswith(PREFIX) else PREFIX + model
        fet = Fet(model, frozenset((d, s)), g, b,
                  round(spice_number(params["w"]), 4), round(spice_number(params["l"]), 4))
        count = int(spice_number(params.get("m", "1"))) * int(spice_number(params.get("mult", "1")))
        fets += [fet] * count
    raise AssertionError(f"no complete .subckt {cell}")


def _renamed(fets: list[Fet], names: dict[str, str]) -> Counter:
    """The transistors with their nets renamed, as a multiset (a sort by ``repr`` would follow the
    frozensets' iteration order, which changes with the process's string hash seed)."""
    def n(x):
        return names.get(x, x)
    return Counter(Fet(f.model, frozenset(n(x) for x in f.ds), n(f.gate), n(f.bulk), f.w, f.l) for f in fets)


def differences(ours: tuple, kit: tuple) -> list[str]:
    """What differs between two (ports, fets): empty when the circuits are the same.

    Ports are compared by name and order; internal nets are matched by trying every
    one-to-one renaming (a cell has few), so the topology must be identical: series
    against parallel, and which input's device sits at which end of a stack.
    """
    (p_ours, f_ours), (p_kit, f_kit) = ours, kit
    out = []
    if p_ours != p_kit:
        out.append(f"ports {' '.join(p_ours)} against {' '.join(p_kit)}")
    kinds = lambda fs: sorted((f.model, f.w, f.l) for f in fs)  # noqa: E731
    if kinds(f_ours) != kinds(f_kit):
        out.append(f"devices (model, W, L) {kinds(f_ours)} against {kinds(f_kit)}")
    inner = lambda fs, ports: sorted({x for f in fs for x in (*f.ds, f.gate, f.bulk)} - set(ports))  # noqa: E731
    mine, theirs = inner(f_ours, p_ours), inner(f_kit, p_kit)
    target = _renamed(f_kit, {})
    same = len(mine) == len(theirs) and any(
        _renamed(f_ours, dict(zip(mine, perm))) == target for perm in itertools.permutations(theirs))
    if not same:
        out.append("topology differs")
    return out


def stack_order(fets: list[Fet], output: str = "Y") -> list[tuple[str, str, str]]:
    """Each two-device series stack as (output-end gate, rail-end gate, rail)."""
    out = []
    nets = {x for f in fets for x in f.ds}
    for net in sorted(nets - {output, *RAILS}):
        on = [f for f in fets if net in f.ds]
        top = [f for f in on if output in f.ds]
        low = [f for f in on if f.ds & set(RAILS)]
        assert len(on) == 2 and len(top) == len(low) == 1, f"node {net} is not the middle of a two-device stack"
        out.append((top[0].gate, low[0].gate, next(iter(low[0].ds & set(RAILS)))))
    return out


def ours_text(root: Path, cell: str) -> str:
    return (root / "cells" / "sky130A" / cell / f"{cell}.sch.spice").read_text()


@pytest.fixture(scope="module", params=["spice", "cdl"])
def kit_text(request, kit) -> str:
    return kit_netlist(kit, request.param).read_text()


@pytest.mark.parametrize("cell", list(KIT_CELL))
def test_schematic_is_the_kit_cell(root, kit_text, cell):
    ours = read_fets(ours_text(root, cell), cell)
    theirs = read_fets(kit_text, KIT_CELL[cell])
    assert differences(ours, theirs) == []
    # and the sizes the README states: every nfet 0.65 um, every pfet 1.00 um, L 0.15 um, one device each
    assert sorted((f.model, f.w, f.l) for f in ours[1]) == [
        (PREFIX + "nfet_01v8", 0.65, 0.15)] * 2 + [(PREFIX + "pfet_01v8_hvt", 1.0, 0.15)] * 2


@pytest.mark.parametrize("cell, order", [
    # NAND2: A at the output end of the nfet stack, B at VGND
    ("bw_nand2_1", [("A", "B", "VGND")]),
    # NOR2: B at the output end of the pfet stack, A at VPWR
    ("bw_nor2_1", [("B", "A", "VPWR")]),
])
def test_stack_order_is_the_kit_order(root, kit_text, cell, order):
    assert stack_order(read_fets(ours_text(root, cell), cell)[1]) == order
    assert stack_order(read_fets(kit_text, KIT_CELL[cell])[1]) == order


#: Planted differences, each a patch to a copy of our schematic: (cell, old, new, the difference named).
FAULTS = {
    "stack swapped": ("bw_nand2_1", ("n1 B VGND", "Y A n1"), ("n1 A VGND", "Y B n1"), ["topology differs"]),
    "nor2 stack swapped": ("bw_nor2_1", ("p1 A VPWR", "Y B p1"), ("p1 B VPWR", "Y A p1"), ["topology differs"]),
    "stack made parallel": ("bw_nand2_1", ("XMN0 n1 B VGND",), ("XMN0 Y B VGND",), ["topology differs"]),
    "stacked nfet at the old 0.50 um": ("bw_nand2_1", ("VNB sky130_fd_pr__nfet_01v8 w=0.65",),
                                         ("VNB sky130_fd_pr__nfet_01v8 w=0.5",), "devices"),
    "pfet not hvt": ("bw_nor2_1", ("p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt",),
                     ("p1 A VPWR VPB sky130_fd_pr__pfet_01v8",), "devices"),
    "second finger": ("bw_nor2_1", (".ends",), ("XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends",),
                      "devices"),
    "port order": ("bw_nand2_1", ("bw_nand2_1 A B VGND",), ("bw_nand2_1 B A VGND",), ["ports B A VGND VNB VPB VPWR Y "
                                                                                       "against A B VGND VNB VPB VPWR Y"]),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_difference_is_named(root, kit, fault):
    cell, old, new, named = FAULTS[fault]
    text = ours_text(root, cell)
    for a, b in zip(old, new):
        assert text.count(a) >= 1
        text = text.replace(a, b, 1)
    diffs = differences(read_fets(text, cell), read_fets(kit.hd_spice.read_text(), KIT_CELL[cell]))
    if named == "devices":
        assert diffs and diffs[0].startswith("devices (model, W, L)"), diffs
    else:
        assert diffs == named


def test_stack_order_on_swapped_copy(root):
    text = ours_text(root, "bw_nand2_1").replace("n1 B VGND", "n1 A VGND").replace("Y A n1", "Y B n1")
    assert stack_order(read_fets(text, "bw_nand2_1")[1]) == [("B", "A", "VGND")]
