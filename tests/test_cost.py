"""Cost of characterisation: model subsets with only the usable bins, ngspice CPU time in the
cache, and the time axis of the arc deck (step bound inside the ramp, window-sized after it)."""
from __future__ import annotations

import dataclasses
import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

from benchwire.cells import BW_INV_1
from benchwire.characterize import tasks as T
from benchwire.characterize.flow import conditions
from benchwire.characterize.nldm import arc_tasks
from benchwire.errors import BenchwireError, KitError, SpiceError
from benchwire.measure import Edge
from benchwire.spice import models as M
from benchwire.spice.runner import run_deck

CASES = Path(__file__).parent / "cases" / "spice"
BENCH = Path(__file__).resolve().parents[1] / "benchmarks" / "characterize_cost.py"
UM = 1e-6


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch) -> Path:
    cache = tmp_path / "cache"
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    return cache


def nm(geoms) -> set[tuple[int, int]]:
    """(w, l) in nm, for exact comparison of sizes computed in floating point."""
    return {(round(g.w * 1e9), round(g.l * 1e9)) for g in geoms}


# ------------------------------------------------------------------ bin filter on a synthetic model text


def kept(*sizes_um) -> list[str]:
    text = (CASES / "binned_models.spice").read_text()
    geoms = [M.Geometry(w * UM, l * UM) for w, l in sizes_um]
    return M.keep_bins(text, geoms, "binned_models.spice")[1]


def test_bins_kept_are_those_the_sizes_select():
    assert kept((0.65, 0.15)) == ["tplain", "tmodel.2"]
    assert kept((0.65, 0.30)) == ["tplain", "tmodel.4"]
    assert kept((0.42, 0.15), (0.5, 0.15)) == ["tplain", "tmodel.1"]
    assert kept((0.65, 0.15), (0.65, 0.30), (2.0, 0.15)) == ["tplain", "tmodel.2", "tmodel.3", "tmodel.4"]


def test_size_on_a_shared_limit_keeps_both_neighbours():
    # ngspice takes a size within 1 nm of a limit as on it, and the first card that holds it
    # wins: both neighbours stay, in their order, so it picks what it picks from the whole file.
    assert kept((1.0, 0.15)) == ["tplain", "tmodel.2", "tmodel.3"]
    assert kept((0.55, 0.15)) == ["tplain", "tmodel.1", "tmodel.2"]


@pytest.mark.parametrize("past, expect", [(M.BIN_SLACK * 0.95, ["tplain", "tmodel.3"]),
                                          (M.BIN_SLACK * 1.05, ["tplain"])])
def test_bin_slack_gate(past, expect):
    """Just inside the slack beyond wmax the card stays; just past it, it goes."""
    assert kept((3.0 + past / UM, 0.15)) == expect


def test_filter_keeps_every_other_line_in_order():
    text = (CASES / "binned_models.spice").read_text()
    out, names = M.keep_bins(text, [M.Geometry(0.65 * UM, 0.15 * UM)], "binned_models.spice")
    removed = [ln for ln in text.splitlines() if ln not in out.splitlines()]
    assert all(ln.startswith((".model tmodel.", "+ level", "+ wmax")) for ln in removed)
    assert [ln for ln in out.splitlines() if not ln.startswith(("+ level", "+ wmax", ".model"))] == \
        [ln for ln in text.splitlines() if not ln.startswith(("+ level", "+ wmax", ".model"))]
    assert names == ["tplain", "tmodel.2"]
    assert out.count(".model") == 2 and out.rstrip().endswith(".ends tfet")


def test_bad_bin_limit_names_the_file():
    text = ".subckt f d g s b\n.model m.1 nmos\n+ lmin = 1e-7 lmax = x2 wmin = 1e-7 wmax = 1e-6\n.ends\n"
    with pytest.raises(KitError, match=r"nokit: models\.spice: model card m\.1: bad bin limit"):
        M.keep_bins(text, [M.Geometry(1e-6, 1e-7)], "models.spice")


# ------------------------------------------------------------------ sizes read from netlists


def test_netlist_sizes_in_either_unit_style_and_per_finger():
    text = ("* t\n.subckt c A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A 1 1 sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l=0.15 nf=2\nR1 A Y 1k\n.ends\n")
    got = M.netlist_geometries(text, "c.spice", M.DEFAULT_DEVICES, 1e-6)
    assert nm(got) == {(650, 150), (1000, 150), (500, 150)}


def test_device_without_length_names_the_file():
    with pytest.raises(BenchwireError, match=r"c\.spice: device X0: no numeric w and l"):
        M.netlist_geometries("X0 y a 0 0 sky130_fd_pr__nfet_01v8 w=1\n", "c.spice", M.DEFAULT_DEVICES, 1e-6)


def test_cell_sizes_come_from_cells_and_peers_as_drawn(kit):
    got = nm(M.cell_geometries(kit))
    # bw_inv_1 (and the kit's inv_1 and nand2_1 peers): 0.65 um pull-down, 1 um pull-up
    assert {(650, 150), (1000, 150)} <= got
    # only the drawn lengths: no bin is kept for a planted fault (a test builds its own subset)
    assert all(l == 150 for _, l in got)


def test_peer_cells_are_the_verify_stage_peers():
    """The kit cells whose own netlists run with the model subset: the gated peers. (The information peers
    run only our netlist at the kit's knots; the disable study builds its own subset for the kit's ebufn_1.)"""
    from benchwire.verify.peer_runs import INFO_PEERS, KIT_PEERS

    assert {v for k, v in KIT_PEERS.items() if k not in INFO_PEERS} == set(M.PEER_CELLS)


def test_missing_cells_folder_is_an_error(kit, tmp_path):
    with pytest.raises(BenchwireError, match=f"{tmp_path}/cells/sky130A: no cell netlists"):
        M.cell_geometries(kit, checkout=tmp_path)


# ------------------------------------------------------------------ the subset in ngspice


def device_deck(include_line: str, geoms) -> str:
    """Every FET subcircuit at every size, each biased on at Vgs = Vds = 1.8 V; prints the currents."""
    lines = ["* one device per size", include_line, "Vdd vdd 0 1.8"]
    prints = []
    for k, g in enumerate(sorted(geoms)):
        for d, dev in enumerate(M.DEFAULT_DEVICES):
            p = dev.startswith("sky130_fd_pr__pfet")
            gate, body = ("0", "vdd") if p else ("vdd", "0")
            lines += [f"V{k}_{d} vdd d{k}_{d} 0" if not p else f"V{k}_{d} d{k}_{d} 0 0",
                      f"X{k}_{d} d{k}_{d} {gate} {'vdd' if p else '0'} {body} {dev} "
                      f"w={g.w / UM:.6g} l={g.l / UM:.6g}"]
            prints += [f"let i{k}_{d} = i(v{k}_{d})", f"print i{k}_{d}"]
    lines += [".op", ".control", "set num_threads=1", "run", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_subset_gives_the_same_currents_as_every_bin(kit, fresh_cache, tmp_path):
    """Every size benchwire uses picks the same card from the subset as from the whole subcircuit."""
    geoms = M.cell_geometries(kit)
    ms = M.model_set(kit)
    every = tmp_path / "every"
    every.mkdir()
    fet = kit.model_dir / "models_fet.spice"
    (every / "fets.spice").write_text(M.subckt_text(fet, M.DEFAULT_DEVICES))
    lib = ms.include.read_text().replace(str(ms.include.parent / "fets.spice"), str(every / "fets.spice"))
    (every / "models.lib").write_text(lib)
    sub = (ms.include.parent / "fets.spice").read_text()
    assert sub.count(".model") < 0.2 * (every / "fets.spice").read_text().count(".model")
    a = run_deck(device_deck(ms.line(), geoms), "subset").measures
    b = run_deck(device_deck(f".include {every / 'models.lib'}", geoms), "every bin").measures
    assert len(a) == 3 * len(geoms) and all(abs(v) > 1e-6 for v in a.values())
    assert a == b


def test_device_size_without_a_kept_bin_fails_loudly(kit, fresh_cache):
    ms = M.model_set(kit, geometries=[M.Geometry(0.65 * UM, 0.15 * UM), M.Geometry(1.0 * UM, 0.15 * UM)])
    ok = device_deck(ms.line(), [M.Geometry(0.65 * UM, 0.15 * UM)])
    assert len(run_deck(ok, "kept size").measures) == 3
    bad = device_deck(ms.line(), [M.Geometry(5.0 * UM, 0.15 * UM)])
    with pytest.raises(SpiceError, match=r"deck dropped size: .*could not find a valid modelname "
                                         r"\(device \S+ l=0\.15 w=5\).*deck kept at"):
        run_deck(bad, "dropped size")


# ------------------------------------------------------------------ ngspice CPU time in the cache

RC_DECK = """* rc step
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(b)
meas tran vend find v(b) at=5n
quit
.endc
.end
"""


def entry(cache: Path) -> Path:
    (record,) = (cache / "ngspice").glob("*/*/result.json")
    return record


def test_cpu_time_is_recorded_and_loaded(fresh_cache):
    first = run_deck(RC_DECK, "rc")
    assert not first.cached and isinstance(first.cpu_s, float) and 0.0 < first.cpu_s < 60.0
    record = json.loads(entry(fresh_cache).read_text())
    assert record["cpu_s"] == first.cpu_s
    again = run_deck(RC_DECK, "rc")
    assert again.cached and again.cpu_s == first.cpu_s and again.measures == first.measures


def test_entry_from_before_cpu_time_loads_as_unknown(fresh_cache):
    first = run_deck(RC_DECK, "rc")
    record = entry(fresh_cache)
    meta = json.loads(record.read_text())
    del meta["cpu_s"]
    record.write_text(json.dumps(meta))
    again = run_deck(RC_DECK, "rc")
    assert again.cached and again.cpu_s is None and again.measures == first.measures
    assert again.waves["time"].tolist() == first.waves["time"].tolist()


@pytest.mark.parametrize("value, valid", [(0.0, True), (-1e-9, False), ("fast", False), (True, False),
                                          (None, True)])
def test_recorded_cpu_time_must_be_a_time(fresh_cache, capfd, value, valid):
    run_deck(RC_DECK, "rc")
    record = entry(fresh_cache)
    meta = json.loads(record.read_text())
    meta["cpu_s"] = value
    record.write_text(json.dumps(meta))
    capfd.readouterr()
    again = run_deck(RC_DECK, "rc")
    damaged = "is damaged" in capfd.readouterr().err
    assert again.cached is valid and damaged is not valid
    if valid:
        assert again.cpu_s == value


def load_bench():
    spec = importlib.util.spec_from_file_location("characterize_cost", BENCH)
    mod = importlib.util.module_from_spec(spec)
    sys.modules["characterize_cost"] = mod
    spec.loader.exec_module(mod)
    return mod


def test_benchmark_sums_cpu_and_counts_unknown_as_unknown(fresh_cache):
    bench = load_bench()
    a = run_deck(RC_DECK, "rc")
    b = run_deck(RC_DECK.replace("1k", "2k"), "rc2")
    decks, cpu, unknown = bench.cache_cpu(fresh_cache)
    assert (decks, unknown) == (2, 0) and cpu == pytest.approx(a.cpu_s + b.cpu_s)
    cost = bench.Cost(decks, cpu, unknown, wall_s=cpu, workers=2)
    assert cost.ratio == pytest.approx(2.0)
    assert "wall/(CPU/workers) 2.00" in cost.line("x")
    record = next(p for p in (fresh_cache / "ngspice").glob("*/*/result.json"))
    meta = json.loads(record.read_text())
    del meta["cpu_s"]
    record.write_text(json.dumps(meta))
    decks, cpu, unknown = bench.cache_cpu(fresh_cache)
    assert (decks, cpu, unknown) == (2, None, 1)
    cost = bench.Cost(decks, cpu, unknown, wall_s=1.0, workers=2)
    assert cost.ratio is None and "ngspice CPU unknown" in cost.line("x") and "1 decks without" in cost.line("x")


# ------------------------------------------------------------------ time axis of the arc deck


@pytest.fixture(scope="module")
def cond(kit):
    return conditions(kit)[1]


def task_at(root, cond, transition: float, load: float, edge: Edge = Edge.RISE):
    tasks = arc_tasks(BW_INV_1, BW_INV_1.arcs[0], BW_INV_1.netlist(root, "rc"), [transition], [load], cond)
    return next(t for t in tasks if t.in_edge is edge)


def test_deck_stops_once_the_output_has_settled(root, cond):
    rise = T.render_arc_deck(task_at(root, cond, 50e-12, 5e-15, Edge.FALL))
    fall = T.render_arc_deck(task_at(root, cond, 50e-12, 5e-15, Edge.RISE))
    t_end = re.search(r"pwl\(0 \S+ \S+ \S+ (\S+) ", rise).group(1)
    vdd = cond.supply.vdd
    assert f"stop when time > {t_end} when v(y) > {(1 - T.SETTLED) * vdd:.6g}\nrun\n" in rise
    assert f"when v(y) < {T.SETTLED * vdd:.6g}\nrun\n" in fall
    assert T.SETTLED < 0.02  # run_task's settled check


def test_stopped_run_is_the_start_of_the_full_run(root, cond, fresh_cache):
    """The costliest point of the grid (5 ps input, 190 fF): the same time points and values up
    to the stop, so the same delay and transition, in a tenth of the steps."""
    task = task_at(root, cond, 5e-12, 0.19e-12)
    deck = T.render_arc_deck(task)
    full_deck = re.sub(r"^stop when .*\n", "", deck, flags=re.M)
    assert full_deck != deck
    short, full = run_deck(deck, "stopped"), run_deck(full_deck, "full")
    n = len(short.waves["time"])
    assert 0 < n < 0.1 * len(full.waves["time"])
    for name, wave in short.waves.items():
        assert wave.tolist() == full.waves[name][:n].tolist(), name
    assert full.waves["time"][-1] == pytest.approx(T.ramp_window(task)[1])
    assert short.waves["v(y)"][-1] < T.SETTLED * cond.supply.vdd
    assert short.cpu_s < full.cpu_s
    point = T.run_task(task)
    assert point.cached and point.delay > 0


def test_output_that_does_not_settle_as_expected_runs_to_the_end(root, cond, fresh_cache):
    """A deck expecting the wrong output edge is not cut short: it runs to tstop and fails as before."""
    task = dataclasses.replace(task_at(root, cond, 50e-12, 5e-15, Edge.RISE), out_edge=Edge.RISE)
    with pytest.raises(SpiceError, match=r"deck bw_inv_1:Arise->Yrise.*no rise crossing"):
        T.run_task(task)
    res = run_deck(T.render_arc_deck(task), task.name)
    assert res.waves["time"][-1] == pytest.approx(T.ramp_window(task)[1])


def test_benchmark_noise_run_halves_the_steps(root, cond, monkeypatch):
    monkeypatch.setattr(T, "ramp_window", T.ramp_window)  # restored after the test
    task = task_at(root, cond, 50e-12, 5e-15)
    t_end, tstop, tstep, tmax = T.ramp_window(task)
    load_bench().halve_steps()
    assert T.ramp_window(task) == (t_end, tstop, tstep / 2, tmax / 2)
    assert f".tran {tstep / 2:.4g} {tstop:.6g} 0 {tmax / 2:.4g}" in T.render_arc_deck(task)
