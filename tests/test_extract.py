"""Extraction of every cell: plain and C-only netlists, regenerated identically, loadable by ngspice."""
from __future__ import annotations

import re
import shutil
from collections import defaultdict
from pathlib import Path

import pytest

from benchwire.cells import CELLS, Cell, TimingSense, TimingType
from benchwire.errors import ToolError
from benchwire.extract import stage
from benchwire.extract.magic_extract import RC_HEADER, Netlist, extract, read_netlist, spice_value
from benchwire.logic import parse_function
from conftest import run_to_end

CELL = "bw_inv_1"
PORTS = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
SUPPLY = 1.8
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

#: Drawn finger widths (um) per device type and gate net, from the README's cell table;
#: "internal" stands for a gate driven inside the cell. bw_nand2_1 and bw_nor2_1
#: are checked against their schematics (test_device_widths_match_schematic).
FINGERS = {
    "bw_inv_1": {(NFET, "A"): [0.65], (PFET, "A"): [1.0]},
    "bw_inv_2": {(NFET, "A"): [0.65] * 2, (PFET, "A"): [1.0] * 2},
    "bw_inv_4": {(NFET, "A"): [0.65] * 4, (PFET, "A"): [1.0] * 4},
    "bw_buf_1": {(NFET, "A"): [0.42], (PFET, "A"): [0.65],
                 (NFET, "internal"): [0.65], (PFET, "internal"): [1.0]},
    # input inverters and pass gates 0.42 / 0.65, the output inverter 0.65 / 1.00; S gates its
    # inverter, TG1's nfet and TG0's pfet; internal: sb (TG0 nfet, TG1 pfet) and m (the output)
    "bw_mux2_1": {(NFET, "A0"): [0.42], (PFET, "A0"): [0.65], (NFET, "A1"): [0.42], (PFET, "A1"): [0.65],
                  (NFET, "S"): [0.42, 0.42], (PFET, "S"): [0.65, 0.65],
                  (NFET, "internal"): [0.42, 0.65], (PFET, "internal"): [0.65, 1.0]},
    # TE_B gates its inverter only; internal: ab (A's inverter out) on both stacks, te on the
    # pull-down enable and the second enable inverter, teb on the pull-up enable
    "bw_ebufn_1": {(NFET, "A"): [0.42], (PFET, "A"): [0.65], (NFET, "TE_B"): [0.42], (PFET, "TE_B"): [0.65],
                   (NFET, "internal"): [0.42, 0.65, 0.65], (PFET, "internal"): [0.65, 1.0, 1.0]},
}


def cell_folder(root: Path, name: str = CELL) -> Path:
    return root / "cells" / "sky130A" / name


def port_order(cell: Cell) -> list[str]:
    """sky130_fd_sc_hd order: inputs alphabetically, the power pins, then the outputs."""
    return (sorted(p.name for p in cell.inputs) + [p.name for p in cell.pg_pins]
            + [p.name for p in cell.outputs])


def _gate_kind(net: str, cell: Cell) -> str:
    return net if net in {p.name for p in cell.pins} else "internal"


def _widths(net: Netlist, cell: Cell) -> dict[tuple[str, str], list[float]]:
    out: dict[tuple[str, str], list[float]] = defaultdict(list)
    for d in net.devices:
        out[(d.model, _gate_kind(d.gate, cell))].append(d.w_um)
    return {k: sorted(v) for k, v in out.items()}


@pytest.fixture(scope="module", params=list(CELLS))
def cell(request) -> Cell:
    return CELLS[request.param]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory, kit, root, make_run, cell) -> Path:
    """A scratch checkout holding only the committed .mag, extracted by the stage."""
    tmp = tmp_path_factory.mktemp(f"extract_root_{cell.name}")
    dst = cell_folder(tmp, cell.name)
    dst.mkdir(parents=True)
    shutil.copyfile(cell_folder(root, cell.name) / f"{cell.name}.mag", dst / f"{cell.name}.mag")
    assert stage.main(make_run(tmp, (cell.name,))) == 0
    return tmp


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_stage_regenerates_identical_netlists(regenerated, root, cell, suffix):
    new = cell_folder(regenerated, cell.name) / f"{cell.name}{suffix}"
    assert new.read_bytes() == (cell_folder(root, cell.name) / f"{cell.name}{suffix}").read_bytes()


def test_extract_api_writes_both(kit, root, tmp_path, cell):
    folder = cell_folder(root, cell.name)
    ex = extract(kit, folder / f"{cell.name}.mag", tmp_path / "p.spice", tmp_path / "r.spice")
    assert ex.plain.read_text() == (folder / f"{cell.name}.spice").read_text()
    assert ex.rc.read_text() == (folder / f"{cell.name}.rc.spice").read_text()


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_devices_and_ports(root, cell, suffix):
    net = read_netlist(cell_folder(root, cell.name) / f"{cell.name}{suffix}", cell.name)
    assert list(net.ports) == port_order(cell)
    assert net.devices
    for d in net.devices:
        assert d.l_um == 0.15, d
        assert (d.model, d.bulk) in {(NFET, "VNB"), (PFET, "VPB")}, d
    # every input gates both types, every output is a drain of both
    for pin in cell.inputs:
        assert {d.model for d in net.devices if d.gate == pin.name} == {NFET, PFET}
    for pin in cell.outputs:
        assert {d.model for d in net.devices if pin.name in (d.drain, d.source)} == {NFET, PFET}
    if cell.name in FINGERS:
        assert _widths(net, cell) == FINGERS[cell.name]
    if cell.name == CELL:
        assert set(net.ports) == PORTS and len(net.ports) == 6
        by_model = {d.model: d for d in net.devices}
        assert len(net.devices) == 2
        n, p = by_model[NFET], by_model[PFET]
        assert (n.w_um, n.l_um) == (0.65, 0.15)
        assert (p.w_um, p.l_um) == (1.0, 0.15)
        assert n.gate == p.gate == "A"
        assert n.drain == p.drain == "Y"
        assert (n.source, n.bulk) == ("VGND", "VNB")
        assert (p.source, p.bulk) == ("VPWR", "VPB")


def test_device_widths_match_schematic(root, cell):
    """Total drawn W per device type and gate net equals the hand-written schematic's."""
    folder = cell_folder(root, cell.name)
    plain = read_netlist(folder / f"{cell.name}.spice", cell.name)
    sch = read_netlist(folder / f"{cell.name}.sch.spice", cell.name)

    def totals(net: Netlist) -> dict[tuple[str, str], float]:
        return {k: round(sum(v), 6) for k, v in _widths(net, cell).items()}

    assert totals(plain) == totals(sch)
    assert list(sch.ports) == list(plain.ports)


def test_bw_buf_1_stages(root):
    """The buffer's input stage drives the output stage's gates through one internal node."""
    net = read_netlist(cell_folder(root, "bw_buf_1") / "bw_buf_1.spice", "bw_buf_1")
    first = [d for d in net.devices if d.gate == "A"]
    second = [d for d in net.devices if d.gate != "A"]
    (mid,) = {d.gate for d in second}
    assert mid not in net.ports
    assert all(mid in (d.drain, d.source) for d in first)
    assert all("X" in (d.drain, d.source) for d in second)


def test_bw_mux2_1_truth_table(kit, root, tmp_path):
    """Both netlists of the multiplexer give X = S ? A1 : A0 at all eight input states, rail to rail,
    with no static supply current (each state one ngspice operating point)."""
    name, ports = "bw_mux2_1", ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
    includes, instances = [], []
    for suffix, kind in SUFFIXES.items():
        tag = f"{name}_{kind}"
        text = (cell_folder(root, name) / f"{name}{suffix}").read_text()
        (tmp_path / f"{tag}.spice").write_text(re.sub(rf"^\.subckt {name} ", f".subckt {tag} ", text, flags=re.M))
        includes.append(f".include {tmp_path / f'{tag}.spice'}")
        instances += [f"Vdd_{tag} vpwr_{tag} 0 {SUPPLY}"] + [f"V{p.lower()}_{tag} {p.lower()}_{tag} 0 0"
                                                          for p in ("A0", "A1", "S")]
        node = {"VGND": "0", "VNB": "0", "VPB": f"vpwr_{tag}", "VPWR": f"vpwr_{tag}"}
        instances.append(f"X{tag} " + " ".join(node.get(p, f"{p.lower()}_{tag}") for p in ports) + f" {tag}")
    states = [(a0, a1, s) for s in (0, 1) for a1 in (0, 1) for a0 in (0, 1)]
    sweeps = []
    for state in states:
        for kind in SUFFIXES.values():
            sweeps += [f"alter v{p}_{name}_{kind} {level * SUPPLY}" for p, level in zip(("a0", "a1", "s"), state)]
        sweeps.append("op")
        sweeps += [f"print v(x_{name}_{kind}) i(vdd_{name}_{kind})" for kind in SUFFIXES.values()]
    deck = tmp_path / "mux.cir"
    deck.write_text(_OP_DECK.format(lib=kit.root / "libs.tech" / "combined" / "sky130.lib.spice",
                                     includes="\n".join(includes), instances="\n".join(instances),
                                     sweeps="\n".join(sweeps)))
    proc = run_to_end(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, check=False)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "error" not in out.lower(), out[-2000:]
    function = parse_function(CELLS[name].outputs[0].function)
    for kind in SUFFIXES.values():
        v = [float(x) for x in re.findall(rf"^v\(x_{name}_{kind}\)\s*=\s*(\S+)", out, re.M)]
        i = [float(x) for x in re.findall(rf"^i\(vdd_{name}_{kind}\)\s*=\s*(\S+)", out, re.M)]
        assert len(v) == len(i) == len(states), out[-2000:]
        for (a0, a1, s), volts, amps in zip(states, v, i):
            want = function.eval({"A0": a0, "A1": a1, "S": s})
            assert want == (a1 if s else a0)
            assert (volts > SUPPLY - 0.01) if want else (volts < 0.01), (kind, a0, a1, s, volts)
            assert abs(amps) < 1e-8, (kind, a0, a1, s, amps)


def test_plain_has_no_parasitics(root, cell):
    net = read_netlist(cell_folder(root, cell.name) / f"{cell.name}.spice", cell.name)
    assert net.caps == {}


def test_rc_has_capacitance_only(root, cell):
    path = cell_folder(root, cell.name) / f"{cell.name}.rc.spice"
    text = path.read_text()
    assert text.startswith(RC_HEADER)
    assert not re.search(r"^R", text, re.M)
    net = read_netlist(path, cell.name)
    device_nets = {n for d in net.devices for n in (d.drain, d.gate, d.source, d.bulk)}
    nets = {n for pair in net.caps for n in pair}
    assert nets <= set(net.ports) | device_nets
    assert all(c > 0 for c in net.caps.values())
    # every signal pin sees parasitic capacitance
    for pin in cell.pins:
        assert sum(c for pair, c in net.caps.items() if pin.name in pair) > 0, pin.name
    if cell.name == CELL:
        assert nets <= PORTS


_OP_DECK = """* operating points of every cell netlist, one arc after another
.lib {lib} tt
{includes}
{instances}
.control
set num_threads=1
{sweeps}
quit
.endc
.end
"""

SUFFIXES = {".spice": "plain", ".rc.spice": "rc"}


@pytest.fixture(scope="module")
def op_points(kit, root, tmp_path_factory) -> dict[tuple[str, str], dict[str, list[float]]]:
    """One ngspice run holding every cell netlist (plain and RC), each on its own supply.

    Each netlist's subcircuit is renamed ``<cell>_<plain|rc>`` in a copy. Step k
    sweeps the related pin of every cell's k-th arc through 0, VDD/2 and VDD
    (side inputs at their sensitising levels) and prints each output and supply current.

    Returns
    -------
    dict
        (cell, suffix) -> {"v": output volts, "i": supply amps}, three points per arc;
        also ("", "log") -> {"text": [ngspice output]}.
    """
    tmp = tmp_path_factory.mktemp("op")
    lib = kit.root / "libs.tech" / "combined" / "sky130.lib.spice"
    includes, instances, names = [], [], {}
    for cell in CELLS.values():
        for suffix, kind in SUFFIXES.items():
            tag = f"{cell.name}_{kind}"
            text = (cell_folder(root, cell.name) / f"{cell.name}{suffix}").read_text()
            renamed = re.sub(rf"^\.subckt {cell.name} ", f".subckt {tag} ", text, flags=re.M)
            assert renamed != text
            (tmp / f"{tag}.spice").write_text(renamed)
            includes.append(f".include {tmp / f'{tag}.spice'}")
            node = {"VGND": "0", "VNB": "0", "VPB": f"vpwr_{tag}", "VPWR": f"vpwr_{tag}"}
            instances.append(f"Vdd_{tag} vpwr_{tag} 0 {SUPPLY}")
            instances += [f"V{p.name.lower()}_{tag} {p.name.lower()}_{tag} 0 0" for p in cell.inputs]
            nodes = " ".join(node.get(n, f"{n.lower()}_{tag}") for n in port_order(cell))
            instances.append(f"X{tag} {nodes} {tag}")
            names[(cell.name, suffix)] = tag
    sweeps = []
    for k in range(max(len(c.arcs) for c in CELLS.values())):
        probes = []
        for cell in CELLS.values():
            if k >= len(cell.arcs):
                continue
            arc = cell.arcs[k]
            for suffix in SUFFIXES:
                tag = names[(cell.name, suffix)]
                sweeps += [f"alter v{side.lower()}_{tag} {level * SUPPLY}" for side, level in arc.side_inputs]
                probes.append((tag, arc.related_pin.lower(), cell.outputs[0].name.lower()))
        for v in (0.0, SUPPLY / 2, SUPPLY):
            sweeps += [f"alter v{pin}_{tag} {v}" for tag, pin, _ in probes]
            sweeps.append("op")
            sweeps += [f"print v({out}_{tag}) i(vdd_{tag})" for tag, _, out in probes]
        sweeps += [f"alter v{p.name.lower()}_{names[(c.name, s)]} 0"
                   for c in CELLS.values() for p in c.inputs for s in SUFFIXES]
    deck = tmp / "op.cir"
    deck.write_text(_OP_DECK.format(lib=lib, includes="\n".join(includes), instances="\n".join(instances),
                                    sweeps="\n".join(sweeps)))
    proc = run_to_end(["ngspice", "-b", str(deck)], cwd=tmp, capture_output=True, text=True, check=False)
    out = proc.stdout + proc.stderr
    result: dict = {("", "log"): {"text": [out], "rc": [proc.returncode]}}
    for (name, suffix), tag in names.items():
        out_pin = CELLS[name].outputs[0].name.lower()
        result[(name, suffix)] = {
            "v": [float(v) for v in re.findall(rf"^v\({out_pin}_{tag}\)\s*=\s*(\S+)", out, re.M)],
            "i": [float(v) for v in re.findall(rf"^i\(vdd_{tag}\)\s*=\s*(\S+)", out, re.M)],
        }
    return result


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_ngspice_loads_netlist_and_op_works(op_points, cell, suffix):
    out = op_points[("", "log")]["text"][0]
    assert op_points[("", "log")]["rc"] == [0], out[-2000:]
    for bad in ("error", "unknown subckt", "could not find"):
        assert bad not in out.lower(), out[-2000:]
    vout, idd = op_points[(cell.name, suffix)]["v"], op_points[(cell.name, suffix)]["i"]
    assert len(vout) == len(idd) == 3 * len(cell.arcs), out[-2000:]
    function = parse_function(cell.outputs[0].function)
    for k, arc in enumerate(cell.arcs):
        if arc.timing_type is not TimingType.COMBINATIONAL:
            # a three-state arc releases Z at one end: test_bw_ebufn_1_drives_and_releases checks those
            continue
        v, i = vout[3 * k:3 * k + 3], idd[3 * k:3 * k + 3]
        env = dict(arc.side_inputs)
        lo, hi = (function.eval({**env, arc.related_pin: level}) for level in (0, 1))
        assert (lo, hi) == ((1, 0) if arc.timing_sense is TimingSense.NEGATIVE_UNATE else (0, 1))
        for level, volts in ((lo, v[0]), (hi, v[2])):
            assert (volts > SUPPLY - 0.01) if level else (volts < 0.01), (arc, v)
        # (a multi-stage cell's output sits on a rail at mid-supply input too: 1 uV of leakage allowed)
        assert min(v[0], v[2]) - 1e-6 <= v[1] <= max(v[0], v[2]) + 1e-6, (arc, v)
        if all(a.timing_sense is TimingSense.NEGATIVE_UNATE for a in cell.arcs):
            # one stage: at mid-supply input the output is off both rails
            assert min(v[0], v[2]) < v[1] < max(v[0], v[2]), (arc, v)
        # at the switching point both networks conduct: a crowbar current of
        # tens of microamps; it would be off by decades were w/l read in the wrong unit
        assert 1e-6 < -i[1] < 1e-3, (arc, i)
        assert abs(i[0]) < 1e-8 and abs(i[2]) < 1e-8, (arc, i)


_EBUFN_DECK = """* bw_ebufn_1, plain and RC netlists: Z free (1e12 ohm) and Z held at mid-supply, at each (A, TE_B)
.lib {lib} tt
{includes}
vdd vpwr 0 {vdd}
va a 0 0
vte te_b 0 0
{instances}
.control
set num_threads=1
{steps}
quit
.endc
.end
"""

#: (A, TE_B) levels of the bw_ebufn_1 operating points, volts.
EBUFN_STATES = [(0.0, 0.0), (SUPPLY, 0.0), (0.0, SUPPLY), (SUPPLY, SUPPLY)]


@pytest.fixture(scope="module")
def ebufn_op(kit, root, tmp_path_factory) -> dict[str, dict[str, list[float]]]:
    """One ngspice run: each bw_ebufn_1 netlist twice, Z free and Z held at VDD/2 by a source.

    Returns
    -------
    dict
        suffix -> {"v": free Z (V), "i": current of the holding source (A)}, one value per state.
    """
    tmp = tmp_path_factory.mktemp("ebufn_op")
    includes, instances, probes = [], [], []
    for suffix, kind in SUFFIXES.items():
        tag = f"bw_ebufn_1_{kind}"
        text = (cell_folder(root, "bw_ebufn_1") / f"bw_ebufn_1{suffix}").read_text()
        (tmp / f"{tag}.spice").write_text(re.sub(r"^\.subckt bw_ebufn_1 ", f".subckt {tag} ", text, flags=re.M))
        includes.append(f".include {tmp / f'{tag}.spice'}")
        instances += [f"rfree_{kind} zfree_{kind} 0 1e12", f"xfree_{kind} a te_b 0 0 vpwr vpwr zfree_{kind} {tag}",
                      f"vheld_{kind} zheld_{kind} 0 {SUPPLY / 2}",
                      f"xheld_{kind} a te_b 0 0 vpwr vpwr zheld_{kind} {tag}"]
        probes += [f"v(zfree_{kind})", f"i(vheld_{kind})"]
    steps = [f"alter va {a}\nalter vte {te}\nop\nprint {' '.join(probes)}" for a, te in EBUFN_STATES]
    deck = tmp / "ebufn.cir"
    deck.write_text(_EBUFN_DECK.format(lib=kit.root / "libs.tech" / "combined" / "sky130.lib.spice",
                                       includes="\n".join(includes), vdd=SUPPLY, instances="\n".join(instances),
                                       steps="\n".join(steps)))
    proc = run_to_end(["ngspice", "-b", str(deck)], cwd=tmp, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "error" not in text.lower(), text[-2000:]

    def values(probe: str) -> list[float]:
        found = [float(v) for v in re.findall(rf"^{re.escape(probe)}\s*=\s*(\S+)", text, re.M)]
        assert len(found) == len(EBUFN_STATES), text[-2000:]
        return found
    return {suffix: {"v": values(f"v(zfree_{kind})"), "i": values(f"i(vheld_{kind})")}
            for suffix, kind in SUFFIXES.items()}


@pytest.mark.parametrize("suffix", [".spice", ".rc.spice"])
def test_bw_ebufn_1_drives_and_releases(root, ebufn_op, suffix):
    """The enable gates at Z are the cell's own edges: TE_B -> te (the pull-down enable gate) -> teb
    (the pull-up enable gate), never the pin. TE_B = 0: Z follows A and drives tens of uA into a source
    at mid-supply; TE_B = 1: the current into that source is leakage, for either level of A."""
    net = read_netlist(cell_folder(root, "bw_ebufn_1") / f"bw_ebufn_1{suffix}", "bw_ebufn_1")
    at_z = {d.model: d for d in net.devices if "Z" in (d.drain, d.source)}
    assert sorted(at_z) == [NFET, PFET]
    te, teb = at_z[NFET].gate, at_z[PFET].gate
    assert te != teb and not {te, teb} & set(net.ports)

    def inverter(gate: str) -> set[str]:
        """Output nets of the nfet/pfet pairs gated by ``gate`` with sources on the rails."""
        devs = [d for d in net.devices if d.gate == gate and {d.source, d.drain} & {"VGND", "VPWR"}]
        outs = {d.model: {d.drain, d.source} - {"VGND", "VPWR"} for d in devs}
        return outs[NFET] & outs[PFET] if sorted(outs) == [NFET, PFET] else set()
    assert inverter("TE_B") == {te} and inverter(te) == {teb}
    assert sum(d.gate == "TE_B" for d in net.devices) == 2
    v, i = ebufn_op[suffix]["v"], ebufn_op[suffix]["i"]
    assert v[0] < 0.01 and v[1] > SUPPLY - 0.01, v
    # enabled: A low pulls Z down (current out of the source, negative), A high pushes current into it
    assert i[0] < -1e-5 and i[1] > 1e-5, i
    # disabled: four decades or more below the drive, either way
    assert all(abs(x) < 1e-9 for x in i[2:]), i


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
