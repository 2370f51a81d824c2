"""The disable-criterion study in the report: formatting on a synthetic record (pure), one real run."""
import json
import math
import re
from pathlib import Path

import pytest

from benchwire.characterize.tasks import DISABLE_FRACTION
from benchwire.measure import Edge
from benchwire.verify.disable_record import EDGES, Curve, DisableStudy, Step
from benchwire.verify.disable_report import (kit_lines, nearest_step, plot_lines, run_disable_study, span,
                                             step_fractions, study_fractions, study_lines, study_png)
from benchwire.verify.disable_study import DENSE_FRACTIONS, STUDY_FRACTIONS, ImpliedRow, conditioning

SCHEMATIC = Path(__file__).parent / "cases" / "ebufn" / "bw_ebufn_1.sch.spice"
TRS = (5e-12, 112e-12, 1.5e-9)
PS = 1e-12


def log_law(a: float, b: float, fractions) -> tuple[float, ...]:
    """Delays a - b ln f (s)."""
    return tuple(a - b * math.log(f) for f in fractions)


def with_changes(fractions, base: float, up: float, down: float, slope: float = -3 * PS) -> tuple[float, ...]:
    """``base`` at f = 0.1, ``base + up`` at 0.2, ``base + down`` at 0.05, the slope over f x/÷ 1.1, else base."""
    out = []
    for f in fractions:
        d = base
        if math.isclose(f, 0.2):
            d += up
        elif math.isclose(f, 0.05):
            d += down
        elif math.isclose(f, 0.11):
            d += slope * math.log(1.1)
        elif math.isclose(f, 0.1 / 1.1):
            d -= slope * math.log(1.1)
        out.append(d)
    return tuple(out)


def synthetic(up=-2 * PS, down=5 * PS, kit_f=((0.02, 0.005), (0.1, 0.06)), check_err=(1 * PS, 3 * PS),
              kit_other=None, steps=None) -> DisableStudy:
    """A record with known answers: log laws everywhere except ours, drive, 0->Z, 5 ps (``with_changes``)."""
    fr = study_fractions(0.1)
    curves = []
    for who, cur in (("ours", "drive"), ("ours", "magnitude"), ("kit", "drive")):
        for k, e in enumerate(EDGES):
            for j, tr in enumerate(TRS):
                b = (1 + j + 3 * k + (10 if who == "kit" else 0) + (20 if cur == "magnitude" else 0)) * PS
                d = (with_changes(fr, 10 * PS, up, down) if (who, cur, e, tr) == ("ours", "drive", Edge.RISE, TRS[0])
                     else log_law(20 * PS, b, fr))
                curves.append(Curve(who, cur, e, tr, d))
    dense = tuple(DENSE_FRACTIONS)
    if steps is None:  # drive: a step between dense[20] = 0.025 and dense[21]; magnitude: one across 0.1
        steps = (Step("drive", Edge.FALL, TRS[2], dense[20], dense[21], 200 * PS),
                 Step("magnitude", Edge.FALL, TRS[1], dense[11], dense[12], 150 * PS))
    implied = tuple(ImpliedRow(e, tr, (30 * PS, 31 * PS), tuple(f"{x:.2g}" for x in fs), fs,
                               (30 * PS + err, 31 * PS))  # the check differs from the kit by err at the first load
                    for e, fs in zip(EDGES, kit_f) for tr, err in zip((10e-12, 1.5e-9), check_err))
    return DisableStudy(
        cell="bw_ebufn_1", netlist="n.spice", kit_cell="kitcell", liberty="k.lib", fraction=0.1, fractions=fr,
        dense=dense, transitions=TRS, grid=TRS, curves=tuple(curves), steps=tuple(steps),
        table=((15 * PS, 30 * PS, -17 * PS), (3 * PS, -9 * PS, -160 * PS)),
        kit_other={"rise_transition": ((0.0,),), "fall_transition": ((0.0,),)} if kit_other is None else kit_other,
        implied=implied, runs=7)


def table_row(lines, current: str, edge: str, tr: str) -> list[str]:
    """Cells of the conditioning table's row."""
    for ln in lines:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[:3] == [current, edge, tr] and len(cells) == 7:
            return cells
    raise AssertionError(f"no conditioning row {current} {edge} {tr}")


# ---------------------------------------------------------------- pure formatting


def test_study_fractions_hold_the_dense_grid_the_study_and_the_conditioning():
    fr = study_fractions(0.1)
    assert list(fr) == sorted(fr, reverse=True) and len(set(fr)) == len(fr)
    for f in (*DENSE_FRACTIONS, *STUDY_FRACTIONS, 0.2, 0.11, 0.1 / 1.1, 0.05):
        assert any(math.isclose(f, x, rel_tol=1e-9) for x in fr), f


@pytest.mark.parametrize("up, down", [(-2 * PS, 5 * PS), (-5 * PS, 2 * PS)])
def test_conditioning_columns_do_not_swap_f_x2_and_f_over_2(up, down):
    lines = study_lines(synthetic(up=up, down=down))
    cells = table_row(lines, "drive", "0->Z", "5 ps")
    assert cells[3] == "10.0" and cells[4] == "-3.0"  # delay, slope
    assert cells[5] == f"{up / PS:+.1f}" and cells[6] == f"{down / PS:+.1f}"  # f x 2, then f / 2
    header = next(ln for ln in lines if ln.startswith("| current |"))
    assert header.split("|")[6].strip() == "f x 2" and header.split("|")[7].strip() == "f / 2"


@pytest.mark.parametrize("up, down", [(-2 * PS, 5 * PS), (-5 * PS, 2 * PS)])
def test_largest_change_is_the_larger_of_either_order(up, down):
    study = synthetic(up=up, down=down)
    line = next(ln for ln in study_lines(study) if ln.startswith("- Largest change"))
    # drive: the 5 ps 0->Z curve moves 5 ps; the log laws move b ln 2 (b up to 6 ps: 4.2 ps)
    assert "drive 5.0 ps" in line
    mag = max(conditioning(study.fractions, c.delays, 0.1).worst
              for c in study.curves if (c.who, c.current) == ("ours", "magnitude"))
    assert f"magnitude {mag / PS:.1f} ps" in line


def test_lines_state_the_criterion_and_the_delay_table():
    study = synthetic()
    lines = study_lines(study, "disable_study.png")
    assert "direction the cell drove it (drive), its last fall through f = 0.1 of the on-value" in lines[0]
    assert "7 ngspice decks" in lines[0] and lines[-1] == "![disable delay against f](disable_study.png)"
    row = next(ln for ln in lines if ln.startswith("| kit kitcell | 1->Z | 1.5 ns |"))
    want = [study.delay(study.curve("kit", "drive", Edge.FALL, 1.5e-9), f) / PS for f in STUDY_FRACTIONS]
    assert [float(x) for x in row.strip("|").split("|")[3:]] == pytest.approx(want, abs=0.05)


def test_steps_within_a_factor_2_and_the_nearest_one():
    study = synthetic()
    dense = study.dense
    assert step_fractions(study, "drive") == list(dense[17:25])  # 0.042 .. 0.0125: the step 0.025 -> 0.021
    assert nearest_step(study, "drive")[0] == pytest.approx(4.0)
    assert nearest_step(study, "magnitude")[0] == 1.0  # across f = 0.1
    lines = study_lines(study)
    drive = next(ln for ln in lines if ln.startswith("- drive:"))
    assert ": 0.042-0.013; the step nearest f = 0.1 (+200 ps between f = 0.025 and 0.021, 1->Z 1.5 ns) is a " \
           "factor 4 away." in drive
    assert "is across it." in next(ln for ln in lines if ln.startswith("- magnitude:"))


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_step_is_the_least_factor_away_in_either_order(order):
    d = DENSE_FRACTIONS  # steps 0.48 -> 0.4 (a factor 4 above f = 0.1) and 0.015 -> 0.0125 (6.7 below)
    steps = (Step("drive", Edge.RISE, TRS[0], d[3], d[4], 9 * PS), Step("drive", Edge.FALL, TRS[1], d[23], d[24], PS))
    factor, step = nearest_step(synthetic(steps=steps[::order]), "drive")
    assert factor == pytest.approx(4.0) and step is steps[0]


def test_no_steps_is_said():
    study = synthetic(steps=())
    assert step_fractions(study, "drive") == [] and nearest_step(study, "drive") is None
    assert "either edge: none; no step." in next(ln for ln in study_lines(study) if ln.startswith("- drive:"))


@pytest.mark.parametrize("values", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_span_is_least_to_greatest_in_either_order(values):
    assert span(values) == "1.0 to 3.0" and span((2e-12, 2.01e-12)) == "2.0"


@pytest.mark.parametrize("kit_f, err", [(((0.02, 0.005), (0.1, 0.06)), (1 * PS, 3 * PS)),
                                        (((0.005, 0.02), (0.06, 0.1)), (3 * PS, 1 * PS))])  # both orders
def test_kit_lines_give_the_implied_range_and_worst_check_in_either_order(kit_f, err):
    lines = kit_lines(synthetic(kit_f=kit_f, check_err=err))
    assert "three_state_disable rise_transition and fall_transition are scalar 0: a constant" in lines[0]
    rise = next(ln for ln in lines if ln.startswith("- 0->Z:"))
    fall = next(ln for ln in lines if ln.startswith("- 1->Z:"))
    assert "imply f = 0.005 to 0.02;" in rise and "imply f = 0.06 to 0.1;" in fall
    assert "within 3.00 ps" in rise and "within 3.00 ps" in fall
    assert "ours (f = 0.1) -17.0 to 30.0 ps over 3 transitions" in rise
    assert "| 10 ps | 30.0 to 31.0 | 0.005 to 0.02 | 30.0 to 31.0 | 0.06 to 0.1 |" in lines


def test_kit_lines_read_what_the_kit_has_not_assume_zero():
    lines = kit_lines(synthetic(kit_other={"rise_transition": ((0.0, 1e-12), (2e-12, 3e-12))}))
    assert "rise_transition 2 x 2 0.0 to 3.0 ps; fall_transition absent" in lines[0]
    assert "scalar 0" not in lines[0]
    lines = kit_lines(synthetic(kit_other={"rise_transition": ((0.0,),), "fall_transition": ((5e-12,),)}))
    assert "rise_transition scalar 0.0 ps; fall_transition scalar 5.0 ps" in lines[0]


def test_an_implied_f_missing_is_counted():
    study = synthetic()
    r = study.implied[0]
    rows = (ImpliedRow(r.edge, r.transition, r.kit, ("none: later than at f=0.00078", "0.02"), (0.02,),
                       (r.kit[1],)),) + study.implied[1:]
    lines = kit_lines(DisableStudy(**{**study.__dict__, "implied": rows}))
    assert "(1 without one in 0.8 to 0.00078)" in next(ln for ln in lines if ln.startswith("- 0->Z:"))
    assert "| 10 ps | 30.0 to 31.0 | 0.02 (1 none) |" in "\n".join(lines)


def test_record_round_trips_through_json():
    study = synthetic()
    back = DisableStudy.from_dict(json.loads(json.dumps(study.to_dict())))
    assert back == study
    d = study.to_dict()
    del d["runs"]
    with pytest.raises(ValueError, match=r"disable study record: missing \['runs'\]"):
        DisableStudy.from_dict(d)


def test_plot_lines_are_ours_drive_solid_and_the_kit_dashed_within_the_study_range():
    study = synthetic()
    lines = plot_lines(study)
    assert len(lines) == 2 * 2 * 3 and sum(dashed for _, _, _, dashed, _, _ in lines) == 6
    for label, edge, tr, dashed, f, d in lines:
        c = study.curve("kit" if dashed else "ours", "drive", edge, tr)
        assert min(f) == pytest.approx(min(STUDY_FRACTIONS)) and max(f) == pytest.approx(max(STUDY_FRACTIONS))
        assert d == tuple(study.delay(c, x) for x in f)
        assert label.startswith("kit" if dashed else "bw_ebufn_1")


def test_plot_is_a_small_png():
    png = study_png(synthetic())
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) < 200_000


# ---------------------------------------------------------------- the schematic netlist in ngspice


@pytest.fixture(scope="module")
def study(kit):
    return run_disable_study(kit, SCHEMATIC.resolve(), None)


@pytest.mark.slow
def test_schematic_study_lines_name_the_criterion_and_the_kit_implied_f(study):
    lines = study_lines(study)
    text = "\n".join(lines)
    assert f"its last fall through f = {DISABLE_FRACTION:g} of the on-value" in lines[0]
    assert "the current in the direction the cell drove it (drive)" in lines[0]
    knots = sorted({r.transition for r in study.implied})
    kit_tr = knots + [t for t in study.transitions if not any(math.isclose(t, k, rel_tol=1e-9) for k in knots)]
    assert study.runs == 2 * 2 * len(study.grid) + 2 * len(kit_tr) + 2 * len(knots)  # ours; kit; implied f
    assert "rise_transition and fall_transition are scalar 0" in text  # read from the kit's Liberty
    for e, name in zip(EDGES, ("0->Z", "1->Z")):
        found = [x for r in study.implied if r.edge is e for x in r.fractions]
        assert len(found) == 49
        line = next(ln for ln in lines if ln.startswith(f"- {name}: the kit's 49 values"))
        assert f"imply f = {min(found):.2g} to {max(found):.2g}" in line
        worst = max(abs(d - v) for r in study.implied if r.edge is e
                    for d, v in zip(r.check, [v for v, t in zip(r.kit, r.implied) if not t.startswith("none")]))
        assert worst < 5 * PS, (name, worst)  # each implied f, run directly, gives the kit's value back
    # the kit's pull-down implies a smaller f than its pull-up, and neither is ours
    assert max(x for r in study.implied if r.edge is Edge.RISE for x in r.fractions) < \
        min(x for r in study.implied if r.edge is Edge.FALL for x in r.fractions) < DISABLE_FRACTION


@pytest.mark.slow
def test_schematic_study_drive_is_better_conditioned_than_magnitude(study):
    near_drive, near_mag = nearest_step(study, "drive"), nearest_step(study, "magnitude")
    assert near_drive[0] > 2.0 and near_mag[0] <= 2.0
    assert not any(math.isclose(f, DISABLE_FRACTION) for f in step_fractions(study, "drive"))
    assert any(math.isclose(f, DISABLE_FRACTION) for f in step_fractions(study, "magnitude"))
    row = table_row(study_lines(study), "drive", "0->Z", "5 ps")
    c = conditioning(study.fractions, study.curve("ours", "drive", Edge.RISE, 5e-12).delays, DISABLE_FRACTION)
    assert row[3:] == [f"{c.delay / PS:.1f}", f"{c.slope / PS:.1f}", f"{c.up / PS:+.1f}", f"{c.down / PS:+.1f}"]
    assert c.delay > 0 and c.up < 0 < c.down  # a larger f releases earlier
    assert DisableStudy.from_dict(json.loads(json.dumps(study.to_dict()))) == study
    png = study_png(study)
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
