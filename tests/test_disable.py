"""The disable-criterion check (ngspice meas) and the disable-criterion study's pure functions."""
import math
from pathlib import Path

import numpy as np
import pytest

from benchwire.characterize.flow import conditions
from benchwire.errors import SpiceError
from benchwire.liberty.header import LibertyError, header_text
from benchwire.liberty.reader import cell_text
from benchwire.measure import Edge, Thresholds
from benchwire.verify.disable import (MIN_ION, RAMP_STEPS, T_START, TMAX_MAX, TMAX_MIN, DisableTask,
                                      disable_window, models_for, render_disable_deck, run_disable_check,
                                      run_disable_sweep, sweep_from_measures)
from benchwire.verify.disable_study import (COND_RATIO, JUMP_FACTOR, JUMP_FLOOR, SLOPE_RATIO, STUDY_FRACTIONS,
                                            Conditioning, OutOfRange, conditioning, conditioning_fractions,
                                            implied_fraction, jumps, kit_disable_tables,
                                            study_transitions)

CASES = Path(__file__).parent / "cases" / "ebufn"
SCHEMATIC = CASES / "bw_ebufn_1.sch.spice"
SYNTH = CASES / "synth_ebufn.spice"
KIT_CELL = "sky130_fd_sc_hd__ebufn_1"


@pytest.fixture(scope="module")
def cond(kit):
    return conditions(kit)[1]


@pytest.fixture(scope="module")
def models(kit):
    return models_for(kit, [SCHEMATIC])


def task(cond, models, cell, netlist, tr=100e-12, edge=Edge.RISE, **kw):
    return DisableTask(cell=cell, netlist=str(netlist), transition=tr, edge=edge, supply=cond.supply,
                       thresholds=cond.thresholds, models=models, **kw)


# ---------------------------------------------------------------- synthetic decks, answers known


def synth_delay(th: Thresholds, tr: float, f: float) -> float:
    """Delay of synth_ramp: its current reaches f of its on-value at (0.5 - f) of the ramp after the trip."""
    return (0.5 - f) * th.ramp_time(tr, Edge.RISE)


@pytest.mark.slow
@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
@pytest.mark.parametrize("current", ["magnitude", "drive"])
def test_linear_driver_gives_the_closed_form_delay(cond, models, edge, current):
    t = task(cond, models, "synth_ramp", SYNTH, edge=edge, current=current)
    sw = run_disable_sweep(t, (0.3, 0.1))
    for f, d in zip(sw.fractions, sw.delays):
        assert d == pytest.approx(synth_delay(cond.thresholds, 100e-12, f), abs=1e-15)
    assert sw.ion == pytest.approx(1e-4 * cond.supply.vdd, rel=1e-6)
    assert run_disable_check(t) == pytest.approx(synth_delay(cond.thresholds, 100e-12, 0.1), abs=1e-15)


@pytest.mark.slow
@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
def test_a_kick_against_the_drive_counts_for_the_magnitude_only(cond, models, edge):
    # synth_kick: half the on-current against the drive from 300 to 400 ps, falling to 0 in 1 ps
    trip = T_START + 0.5 * cond.thresholds.ramp_time(100e-12, Edge.RISE)
    mag = run_disable_sweep(task(cond, models, "synth_kick", SYNTH, edge=edge), (0.3, 0.1))
    assert mag.at(0.1) == pytest.approx(400.8e-12 - trip, abs=2e-15)  # last fall of |i| through 0.1 ion
    assert mag.at(0.3) == pytest.approx(400.4e-12 - trip, abs=2e-15)
    assert mag.first[1] == pytest.approx(synth_delay(cond.thresholds, 100e-12, 0.1), abs=1e-15)
    drive = run_disable_sweep(task(cond, models, "synth_kick", SYNTH, edge=edge, current="drive"), (0.1,))
    assert drive.delays[0] == pytest.approx(synth_delay(cond.thresholds, 100e-12, 0.1), abs=1e-15)


@pytest.mark.slow
def test_no_crossing_is_an_error_naming_the_deck(cond, models):
    with pytest.raises(SpiceError, match=r"deck synth_stuck:TE_Brise->Z.*never fell"):
        run_disable_check(task(cond, models, "synth_stuck", SYNTH))


@pytest.mark.slow
def test_a_driver_that_comes_back_is_not_released(cond, models):
    with pytest.raises(SpiceError, match=r"deck synth_return:.*still 9e-05 A at the end of the window"):
        run_disable_check(task(cond, models, "synth_return", SYNTH))


def test_deck_refuses_missing_and_foreign_ports(cond, models):
    with pytest.raises(SpiceError, match=r"synth_ebufn.spice: subckt synth_extra has port EXTRA"):
        render_disable_deck(task(cond, models, "synth_extra", SYNTH))
    with pytest.raises(SpiceError, match=r"synth_ebufn.spice: subckt synth_ramp has no port OE"):
        render_disable_deck(task(cond, models, "synth_ramp", SYNTH, pin="OE"))


def test_deck_holds_the_opposite_rail_and_measures_each_fraction(cond, models):
    rise = render_disable_deck(task(cond, models, "synth_ramp", SYNTH, edge=Edge.RISE), (0.5, 0.1))
    fall = render_disable_deck(task(cond, models, "synth_ramp", SYNTH, edge=Edge.FALL, current="drive"))
    assert "Vhold z 0 1.8" in rise and "Vdata a 0 0" in rise and "let icell = abs(i(vhold))" in rise
    assert "Vhold z 0 0" in fall and "Vdata a 0 1.8" in fall and "let icell = i(vhold)" in fall
    assert "set num_threads=1" in rise and ".option reltol=0.0001" in rise and ".temp 25" in rise
    assert "meas tran delay_1 trig v(te_b) val=0.9 rise=1 targ icell val=$&thr_1 fall=last" in rise
    assert "delay_1" not in fall


@pytest.mark.parametrize("kw", [dict(fraction=0.0), dict(fraction=1.0), dict(current="rms"),
                                dict(transition=0.0), dict(step_scale=0.0)])
def test_task_refuses_bad_parameters(cond, models, kw):
    base = dict(cell="c", netlist="n", transition=1e-10, edge=Edge.RISE, supply=cond.supply,
                thresholds=cond.thresholds, models=models)
    with pytest.raises(ValueError, match="disable task c"):
        DisableTask(**(base | kw))


@pytest.mark.parametrize("tr, tmax", [(5e-12, 5e-12 / 0.6 / RAMP_STEPS), (1.5e-9, TMAX_MAX), (1e-12, TMAX_MIN)])
def test_time_step_follows_the_ramp_within_bounds(cond, models, tr, tmax):
    t_end, tstop, got = disable_window(task(cond, models, "c", "n", tr=tr))
    assert got == pytest.approx(tmax, rel=1e-12)
    assert t_end == pytest.approx(T_START + tr / 0.6, rel=1e-12) and tstop > t_end


# ---------------------------------------------------------------- the meas results, pure


def measures(ion=1e-4, itail=0.0, n=2):
    return {"ion": ion, "itail": itail, "t_trip": 1e-10} | {f"delay_{k}": 1e-11 * (k + 1) for k in range(n)} | {
        f"first_{k}": 1e-11 for k in range(n)}


def test_sweep_reads_the_delays_in_fraction_order():
    sw = sweep_from_measures(measures(), (0.2, 0.1), "d")
    assert sw.delays == (1e-11, 2e-11) and sw.at(0.1) == 2e-11
    with pytest.raises(KeyError, match="deck d: fraction 0.05"):
        sw.at(0.05)


def test_sweep_missing_crossing_names_the_deck():
    m = measures()
    del m["delay_1"]
    with pytest.raises(SpiceError, match="deck mydeck: ngspice found no crossing for delay_1"):
        sweep_from_measures(m, (0.2, 0.1), "mydeck")


@pytest.mark.parametrize("scale, ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_tail_just_below_the_smallest_threshold_passes_just_above_fails(scale, ok):
    m = measures(itail=0.1 * 1e-4 * scale)
    if ok:
        sweep_from_measures(m, (0.2, 0.1), "d")
    else:
        with pytest.raises(SpiceError, match="deck d: .*still .* not below f = 0.1 "):
            sweep_from_measures(m, (0.2, 0.1), "d")


@pytest.mark.parametrize("scale, ok", [(1.0, True), (1 - 1e-6, False)])
def test_on_current_at_the_floor_passes_just_below_fails(scale, ok):
    m = measures(ion=MIN_ION * scale)
    if ok:
        sweep_from_measures(m, (0.2, 0.1), "d")
    else:
        with pytest.raises(SpiceError, match="does not drive the held output"):
            sweep_from_measures(m, (0.2, 0.1), "d")


# ---------------------------------------------------------------- study: pure functions


def test_conditioning_of_a_log_law():
    # delay = 10 ps - 3 ps * ln f: slope -3 ps, x2 -> -3 ln 2 ps, /2 -> +3 ln 2 ps
    fr = conditioning_fractions(0.1)
    d = [10e-12 - 3e-12 * math.log(f) for f in fr]
    c = conditioning(fr, d, 0.1)
    assert c.slope == pytest.approx(-3e-12, rel=1e-9)
    assert c.up == pytest.approx(-3e-12 * math.log(COND_RATIO), rel=1e-9)
    assert c.down == pytest.approx(3e-12 * math.log(COND_RATIO), rel=1e-9)
    assert c.delay == pytest.approx(10e-12 - 3e-12 * math.log(0.1))
    assert c.up_pct == pytest.approx(100 * c.up / c.delay) and c.down_pct == pytest.approx(100 * c.down / c.delay)
    assert sorted(fr) == sorted({0.1 * COND_RATIO, 0.1 * SLOPE_RATIO, 0.1, 0.1 / SLOPE_RATIO, 0.1 / COND_RATIO})
    with pytest.raises(ValueError, match="fraction 0.05 was not measured"):
        conditioning(fr[:-1], d[:-1], 0.1)


@pytest.mark.parametrize("up, down", [(-2e-12, 5e-12), (-5e-12, 2e-12)])
def test_worst_conditioning_is_the_larger_change_in_either_order(up, down):
    assert Conditioning(0.1, 1e-11, 0.0, up, down).worst == 5e-12


def grid_with_step(step: float, base: float = 1e-12):
    """Decreasing fractions, delays rising by ``base`` per point, with one step of ``step`` in the middle."""
    f = 0.8 * 2.0 ** (-np.arange(9) / 4)
    d = np.cumsum(np.r_[0.0, np.full(8, base)])
    d[5:] += step - base
    return f, d


@pytest.mark.parametrize("mult, found", [(1.01, True), (0.99, False)])
def test_a_jump_just_past_the_factor_is_found_just_inside_is_not(mult, found):
    base = 2e-12  # above the floor once multiplied
    f, d = grid_with_step(JUMP_FACTOR * base * mult, base)
    got = jumps(f, d)
    assert bool(got) is found
    if found:
        assert got == [(pytest.approx(f[4]), pytest.approx(f[5]), pytest.approx(JUMP_FACTOR * base * mult))]


@pytest.mark.parametrize("mult, found", [(1.01, True), (0.99, False)])
def test_a_jump_just_past_the_floor_is_found_just_inside_is_not(mult, found):
    f, d = grid_with_step(JUMP_FLOOR * mult, 1e-15)
    assert bool(jumps(f, d)) is found


def test_jumps_refuses_an_increasing_grid():
    with pytest.raises(ValueError, match="decreasing"):
        jumps([0.1, 0.2], [1e-12, 2e-12])


def test_implied_fraction_inverts_a_log_law_and_refuses_outside():
    f = 0.8 * 2.0 ** (-np.arange(20) / 4)
    d = 10e-12 - 3e-12 * np.log(f)
    assert implied_fraction(f, d, 10e-12 - 3e-12 * math.log(0.1)) == pytest.approx(0.1, rel=1e-9)
    assert implied_fraction(f, d, d[0]) == pytest.approx(f[0]) and implied_fraction(f, d, d[-1]) == pytest.approx(f[-1])
    with pytest.raises(OutOfRange, match="later than the delay at f = ") as late:
        implied_fraction(f, d, d[-1] + 1e-18)
    assert late.value.side == "later" and late.value.fraction == pytest.approx(f[-1])
    with pytest.raises(OutOfRange, match="earlier") as early:
        implied_fraction(f, d, d[0] - 1e-18)
    assert early.value.fraction == pytest.approx(f[0])
    with pytest.raises(ValueError, match="must not decrease"):
        implied_fraction(f, d[::-1], d[3])


@pytest.mark.parametrize("grid, mid", [((5e-12, 90e-12, 120e-12, 1.5e-9), 90e-12),
                                       ((1.5e-9, 112e-12, 80e-12, 5e-12), 112e-12)])
def test_study_transitions_take_the_ends_and_the_knot_nearest_100_ps(grid, mid):
    assert study_transitions(grid) == (5e-12, mid, 1.5e-9)




# ---------------------------------------------------------------- the kit's disable tables


def test_kit_disable_tables_read_as_shipped(kit):
    t = kit_disable_tables(kit.hd_liberty(), KIT_CELL)
    assert t["cell_rise"].shape == (7, 7) and t["rise_transition"].shape == (1, 1)
    assert t["cell_rise"][0, 0] == pytest.approx(0.0356156e-9) and t["cell_fall"][6, 6] == pytest.approx(-0.0585220e-9)
    assert t["index_1"][0] == pytest.approx(10e-12) and t["index_2"][0] == pytest.approx(2.7599e-15)
    assert float(t["fall_transition"][0, 0]) == 0.0


def kit_copy(kit, tmp_path, old: str = "", new: str = "") -> Path:
    """The kit's header and its ebufn_1 alone, with the first ``old`` replaced by ``new``."""
    lib = kit.hd_liberty()
    body = cell_text(lib, KIT_CELL)
    assert body.count(old) >= 1
    path = tmp_path / "one.lib"
    path.write_text(header_text(lib).rstrip().rstrip("}") + body.replace(old, new, 1) + "\n}\n")
    return path


def test_kit_copy_reads_as_the_kit(kit, tmp_path):
    got, want = kit_disable_tables(kit_copy(kit, tmp_path), KIT_CELL), kit_disable_tables(kit.hd_liberty(), KIT_CELL)
    assert all(np.array_equal(got[k], want[k]) for k in want)


@pytest.mark.parametrize("old, new, why", [
    ('timing_type : "three_state_disable"', 'timing_type : "three_state_enable"', "0 three_state_disable groups"),
    ('values("0.0296542000, ', 'values("', "48 values for a 7 x 7 table"),
    ('values("0.0356156000', 'values("x', "'x' is not a number"),
])
def test_kit_disable_tables_refuse_a_damaged_copy(kit, tmp_path, old, new, why):
    path = kit_copy(kit, tmp_path, old, new)
    with pytest.raises(LibertyError, match=f"{path.name}.*{why}"):
        kit_disable_tables(path, KIT_CELL)


# ---------------------------------------------------------------- the schematic netlist in ngspice


@pytest.fixture(scope="module")
def schematic_sweeps(cond, models):
    """(current, edge, transition) -> sweep over the study's fractions, on the schematic netlist."""
    out = {}
    for current in ("magnitude", "drive"):
        for edge in (Edge.RISE, Edge.FALL):
            for tr in study_transitions():
                t = task(cond, models, "bw_ebufn_1", SCHEMATIC, tr=tr, edge=edge, current=current)
                out[(current, edge, tr)] = run_disable_sweep(t, STUDY_FRACTIONS)
    return out


@pytest.mark.slow
def test_schematic_delay_is_positive_at_fast_inputs_and_later_at_lower_fractions(schematic_sweeps):
    fast, mid, _ = study_transitions()
    for (current, edge, tr), sw in schematic_sweeps.items():
        assert np.all(np.diff(sw.delays) >= 0), (current, edge, tr, sw.delays)  # fractions decrease
        assert sw.delays[-1] > sw.delays[0], (current, edge, tr)
        if tr in (fast, mid) and (current, edge) != ("drive", Edge.FALL):
            assert min(sw.delays) > 0, (current, edge, tr)
    assert schematic_sweeps[("drive", Edge.FALL, fast)].at(0.1) > 0


@pytest.mark.slow
def test_schematic_edges_differ_by_more_than_five_percent(schematic_sweeps):
    """0->Z (the nfet stack lets go) and 1->Z (the pfet stack, behind one more inverter) differ by more
    than 5 % at every study transition (drive current, f = 0.1), so a swap of the two shows."""
    for tr in study_transitions():
        rise = schematic_sweeps[("drive", Edge.RISE, tr)].at(0.1)
        fall = schematic_sweeps[("drive", Edge.FALL, tr)].at(0.1)
        print(f"{tr * 1e12:.4g} ps: 0->Z {rise * 1e12:.1f} ps, 1->Z {fall * 1e12:.1f} ps")
        assert abs(fall - rise) > 0.05 * max(abs(rise), abs(fall)), tr


@pytest.mark.slow
@pytest.mark.parametrize("edge", [Edge.RISE, Edge.FALL])
def test_schematic_delay_is_converged_in_the_time_step(cond, models, edge):
    for tr in study_transitions():
        base = run_disable_sweep(task(cond, models, "bw_ebufn_1", SCHEMATIC, tr=tr, edge=edge), STUDY_FRACTIONS)
        half = run_disable_sweep(task(cond, models, "bw_ebufn_1", SCHEMATIC, tr=tr, edge=edge, step_scale=0.5),
                                 STUDY_FRACTIONS)
        for a, b in zip(base.delays, half.delays):
            assert abs(a - b) < max(0.1e-12, 1e-3 * abs(b)), (tr, edge, a, b)
