"""The layout parameters reach ngspice and move the devices by the measured amount.

An operating point (|Vgs| = |Vds| = VDD, tt, the kit header's temperature) of bw_inv_1's
two devices, as its committed netlist writes them, against the same lines without
``nrd nrs sa sb`` (as Magic writes them): the hvt pfet's on-current goes up and the nfet's
down by the amounts measured with ngspice 45 (:data:`MEASURED`), each within
:data:`BAR_PP` percentage points. Planted faults, patches on a copy of the netlist text,
must each miss that bar: ``sa``/``sb`` dropped, the parameters swapped between the two
devices, ``sa``/``sb`` written in metres. BSIM4's stress term is symmetric in SA and SB,
so swapping ``sa`` and ``sb`` on one device is electrically invisible (and bw_inv_1's
devices have SA = SB = 0.30 um on both): the per-side values are checked against the
layout instead, in test_lod.py.

The kit's own inv_1 geometry (SA = SB = 0.26 um, from its layout) reproduces the figures
measured from outside the project on that diffusion: pfet +16 %, nfet -6 %. And the
characterisation deck itself carries the parameters: bw_inv_1's arc at a mid grid point,
from the committed RC netlist and from a copy without them.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from benchwire.cells import get_cell
from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import DEFAULT_LOADS, DEFAULT_TRANSITIONS, arc_tasks
from benchwire.characterize.tasks import run_task
from benchwire.extract.lod import find_gates, read_mag
from benchwire.spice.runner import render, run_deck

CASES = Path(__file__).parent / "cases" / "extract"
CELL = "bw_inv_1"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
LOD = ("nrd", "nrs", "sa", "sb")

#: On-current change (%) from the layout parameters, measured with ngspice 45 (tt, 25 C).
MEASURED = {"committed": {"n": -6.42, "p": +11.69},   # bw_inv_1: sa = sb = 0.30 um, nrd/nrs from the contacts
            "kit inv_1": {"n": -6.0, "p": +16.0}}      # sa = sb = 0.26 um alone; measured from outside
#: Cell delay change (%) at the mid grid point (transition 112 ps, load 12.8 fF), measured with ngspice 45.
DELAY = {"rise": -8.39, "fall": +5.32}
#: Tolerance on each change, in percentage points.
BAR_PP = 1.0


def netlist_text(root: Path, suffix: str = ".spice") -> str:
    return (root / "cells" / "sky130A" / CELL / f"{CELL}{suffix}").read_text()


def device_params(text: str) -> dict[str, str]:
    """Model -> the parameter text of its (single) device line in bw_inv_1's netlist."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("X") and tok[5] in (NFET, PFET):
            out[tok[5]] = " ".join(tok[6:])
    return out


def without(params: str, keys=LOD) -> str:
    return " ".join(t for t in params.split() if t.split("=")[0] not in keys)


def on_currents(kit, nfet: str, pfet: str, label: str) -> dict[str, float]:
    """Drain currents (A) of the nfet and the pfet, each line given as its parameter text."""
    _, cond = conditions(kit)
    deck = render((CASES / "lod_op.sp").read_text(), label=label, model_set=cond.models.description,
                  models=cond.models.line(), temp=cond.supply.temp, vdd=cond.supply.vdd,
                  nfet=f"{NFET} {nfet}", pfet=f"{PFET} {pfet}")
    m = run_deck(deck, f"lod op {label}").measures
    return {"n": m["idn"], "p": m["idp"]}


def change(kit, text: str, label: str) -> dict[str, float]:
    """On-current change (%) of each device of ``text`` against its lines without the parameters."""
    p = device_params(text)
    base = on_currents(kit, without(p[NFET]), without(p[PFET]), "no layout parameters")
    new = on_currents(kit, p[NFET], p[PFET], label)
    return {k: 100.0 * (new[k] / base[k] - 1.0) for k in ("n", "p")}


def within_bar(moved: dict[str, float], expected: dict[str, float], bar: float = BAR_PP) -> bool:
    """True when every device moved by its expected change within ``bar`` percentage points."""
    return all(abs(moved[k] - expected[k]) <= bar for k in expected)


def test_parameters_reach_ngspice(kit, root):
    moved = change(kit, netlist_text(root), "committed")
    assert moved["p"] > 0 > moved["n"], moved
    assert within_bar(moved, MEASURED["committed"]), moved


def test_kit_inv_1_geometry_reproduces_the_outside_figure(kit, root):
    """sa/sb of the kit's inv_1 layout alone, on bw_inv_1's device sizes: +16 % / -6 %."""
    mag = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / "sky130_fd_sc_hd__inv_1.mag"
    lay = read_mag(mag)
    sides = {round(s.distance * lay.unit_um, 4) for g in find_gates(lay, str(mag)) for s in (g.lo, g.hi)}
    assert sides == {0.26}
    p = device_params(netlist_text(root))
    base = on_currents(kit, without(p[NFET]), without(p[PFET]), "no layout parameters")
    lod = f"sa={sides.pop()} sb=0.26"
    new = on_currents(kit, f"{without(p[NFET])} {lod}", f"{without(p[PFET])} {lod}", "kit inv_1 sa/sb")
    moved = {k: 100.0 * (new[k] / base[k] - 1.0) for k in ("n", "p")}
    assert within_bar(moved, MEASURED["kit inv_1"]), moved


def _drop_sa_sb(text: str) -> str:
    return re.sub(r" s[ab]=\S+", "", text)


def _swap_devices(text: str) -> str:
    p = device_params(text)
    lod = {m: " ".join(t for t in p[m].split() if t.split("=")[0] in LOD) for m in (NFET, PFET)}
    out = text.replace(lod[NFET], "@N@").replace(lod[PFET], lod[NFET]).replace("@N@", lod[PFET])
    assert out != text
    return out


def _metres(text: str) -> str:
    return re.sub(r" (s[ab])=(\S+)", r" \1=\2e-6", text)


@pytest.mark.parametrize("patch", [_drop_sa_sb, _swap_devices, _metres], ids=["dropped", "swapped", "metres"])
def test_planted_fault_misses_the_bar(kit, root, patch):
    """Each patch on a copy of the committed netlist moves a current out of the bar."""
    text = patch(netlist_text(root))
    assert text != netlist_text(root)
    moved = change(kit, text, patch.__name__)
    assert not within_bar(moved, MEASURED["committed"]), moved


def test_characterisation_deck_carries_them(kit, root, tmp_path):
    """bw_inv_1's arc from the committed RC netlist against a copy without the parameters."""
    _, cond = conditions(kit)
    cell = get_cell(CELL)
    bare = tmp_path / f"{CELL}.rc.spice"
    bare.write_text(re.sub(r" (?:nrd|nrs|sa|sb)=\S+", "", netlist_text(root, ".rc.spice")))
    tr, ld = [DEFAULT_TRANSITIONS[6]], [DEFAULT_LOADS[6]]
    delays = {}
    for tag, net in (("with", root / "cells" / "sky130A" / CELL / f"{CELL}.rc.spice"), ("without", bare)):
        points = [run_task(t) for t in arc_tasks(cell, cell.arcs[0], net, tr, ld, cond)]
        delays[tag] = {p.task.out_edge.value: p.delay for p in points}
    moved = {e: 100.0 * (delays["with"][e] / delays["without"][e] - 1.0) for e in ("rise", "fall")}
    assert within_bar(moved, DELAY), moved
