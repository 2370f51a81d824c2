"""Mutation checks of the order and interpolation tests: min and max change places in one reduction
of a copy of the package (or an interpolation reads the wrong corner or interval), and the tests named
for it, run against that copy in a subprocess, must fail on an assertion.

Each row names the file, the exact text of the code (found exactly once, so the table follows the
code), its mutated form, and the tests that catch it. Unit tests only: no tool runs.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchwire.pool import default_workers
from conftest import run_to_end

ROOT = Path(__file__).resolve().parents[1]
ORDER = "tests/test_order.py"
OFFGRID = "tests/test_interp_offgrid.py"


def t(*names: str) -> tuple[str, ...]:
    """Test node ids of tests/test_order.py (or ``file::name`` as given)."""
    return tuple(n if "::" in n else f"{ORDER}::{n}" for n in names)


#: (id, file under src/benchwire, reduction, swapped, tests that must fail)
MUTATIONS = [
    # Gummel ratio
    ("gummel-d2max", "symmetry/measure.py", "d2_max = float(max(np.max(np.abs(d2)), abs(plus), abs(minus)))",
     "d2_max = float(min(np.max(np.abs(d2)), abs(plus), abs(minus)))",
     t("test_gummel_ratio_takes_the_larger_limit_over_the_largest_d2")),
    ("gummel-d2max-inner", "symmetry/measure.py", "d2_max = float(max(np.max(np.abs(d2)),",
     "d2_max = float(max(np.min(np.abs(d2)),", t("test_gummel_ratio_takes_the_larger_limit_over_the_largest_d2")),
    ("gummel-ratio", "symmetry/measure.py", "return Gummel(max(abs(plus), abs(minus)) / d2_max",
     "return Gummel(min(abs(plus), abs(minus)) / d2_max",
     t("test_gummel_ratio_takes_the_larger_limit_over_the_largest_d2")),
    ("gummel-steps-d2max", "symmetry/measure.py", "d2_max = max(fine.d2_max, abs(plus), abs(minus))",
     "d2_max = min(fine.d2_max, abs(plus), abs(minus))",
     t("test_gummel_two_steps_takes_the_larger_limit_over_the_largest_d2")),
    ("gummel-steps-ratio", "symmetry/measure.py", "ratio = max(abs(plus), abs(minus)) / d2_max",
     "ratio = min(abs(plus), abs(minus)) / d2_max",
     t("test_gummel_two_steps_takes_the_larger_limit_over_the_largest_d2")),
    ("gummel-gated", "symmetry/measure.py", "gated=max(ratio, fine.ratio)", "gated=min(ratio, fine.ratio)",
     t("test_gummel_two_steps_gates_the_larger_of_converged_and_fine")),
    ("symmetry-slope-dev", "symmetry/bench.py", "dev = max(abs(float(r.slopes[k])",
     "dev = min(abs(float(r.slopes[k])", t("test_symmetry_worst_figures_are_the_largest_over_the_tables")),
    ("symmetry-gated", "symmetry/bench.py", "return dev, max(float(r.gummel.gated)",
     "return dev, min(float(r.gummel.gated)", t("test_symmetry_worst_figures_are_the_largest_over_the_tables")),
    ("symmetry-lsq", "symmetry/crosscheck.py", "k = int(np.argmax(dev))",
     "k = int(np.argmin(dev))", t("test_bench_lsq_error_is_the_largest_difference")),
    ("symmetry-crosscheck-verdict", "symmetry/crosscheck.py", "k = int(np.argmax(vals))",
     "k = int(np.argmin(vals))", ("tests/test_justpast.py::test_fft_against_least_squares_just_past_and_just_inside",)),
    # Liberty limits over arcs
    ("liberty-max-transition", "liberty/writer.py", "max_tr = max(", "max_tr = min(",
     t("test_liberty_limits_are_the_largest_grid_edge_over_the_arcs")),
    ("liberty-max-capacitance", "liberty/writer.py", "max_cap = max(", "max_cap = min(",
     t("test_liberty_limits_are_the_largest_grid_edge_over_the_arcs")),
    # verify entries
    ("limit-corner", "verify/entries.py", "corner_ratio = max((c.ratio for c in corner)",
     "corner_ratio = min((c.ratio for c in corner)", t("test_check_limit_takes_the_worst_corner")),
    ("limit-edge-or-corner", "verify/entries.py", "ratio = float(max(edge_ratio, corner_ratio))",
     "ratio = float(min(edge_ratio, corner_ratio))", t("test_check_limit_takes_the_larger_of_edge_and_corner")),
    ("table-checks-worst", "verify/entries.py", "or c.ratio > worst[c.table].ratio",
     "or c.ratio < worst[c.table].ratio", t("test_table_checks_keep_the_worst_comparison")),
    ("worst-by-entry", "verify/entries.py", "key(c) > key(out[c.entry])", "key(c) < key(out[c.entry])",
     t("test_worst_by_entry_keeps_the_largest_ratio")),
    ("monotone-allowance", "verify/entries.py", "allowed = rel * np.maximum(", "allowed = rel * np.minimum(",
     t("test_monotone_allows_the_fall_relative_to_the_larger_knot")),
    ("monotone-relative", "verify/entries.py", "rel_fall = fall / np.maximum(", "rel_fall = fall / np.minimum(",
     t("test_monotone_without_a_fall_reports_the_smallest_rise")),
    ("monotone-pick", "verify/entries.py", "int(np.argmax(pick))", "int(np.argmin(pick))",
     t("test_monotone_reports_the_largest_fall", "test_monotone_without_a_fall_reports_the_smallest_rise")),
    ("tolerance", "verify/compare.py", "return max(rel * abs(measured), floor)",
     "return min(rel * abs(measured), floor)", t("test_tolerance_is_the_larger_of_relative_and_floor")),
    ("worst-by-table", "verify/compare.py", "or c.ratio > worst[c.table].ratio", "or c.ratio < worst[c.table].ratio",
     t("test_worst_by_table_keeps_the_largest_ratio")),
    ("verify-worst-per-place", "verify/stage.py", "(c.ratio or 0.0) > (worst[key]", "(c.ratio or 0.0) < (worst[key]",
     t("test_verify_report_keeps_the_worst_check_of_each_place")),
    ("verify-figure", "verify/stage.py", "c.ratio > worst[0]", "c.ratio < worst[0]",
     t("test_verify_figure_is_the_largest_ratio")),
    ("record-worst-check", "verify/record.py", "_key(c) > _key(worst)", "_key(c) < _key(worst)",
     t("test_verdict_record_names_the_arcs_largest_ratio",
       "test_verdict_record_puts_a_failed_check_without_a_number_first")),
    ("record-key-nan", "verify/record.py", "return math.inf if not c.passed else 0.0",
     "return 0.0 if not c.passed else math.inf", t("test_verdict_record_puts_a_failed_check_without_a_number_first")),
    # device tables
    ("devices-scope-worst", "devices/accuracy.py", "float(r.max())", "float(r.min())",
     t("test_accuracy_by_set_worst_point_and_scope_worst")),
    ("devices-source-terminal", "devices/accuracy.py", "np.minimum(pts.vs, pts.vd)", "np.maximum(pts.vs, pts.vd)",
     t("test_accuracy_judges_threshold_at_the_lower_terminal")),
    ("devices-by-set-abs", "devices/accuracy.py", "float(np.max(np.abs(err[m])))", "float(np.min(np.abs(err[m])))",
     t("test_accuracy_by_set_worst_point_and_scope_worst")),
    ("devices-by-set-rel", "devices/accuracy.py", "float(np.max(rel[m & sized]))", "float(np.min(rel[m & sized]))",
     t("test_accuracy_by_set_worst_point_and_scope_worst")),
    ("devices-worst-point", "devices/accuracy.py", "int(np.argmax(np.where(bad, np.inf, np.abs(err))))",
     "int(np.argmin(np.where(bad, np.inf, np.abs(err))))", t("test_accuracy_by_set_worst_point_and_scope_worst")),
    ("devices-figure-worst", "devices/accuracy.py", "max(a.scope(ALL_SCOPE).worst", "min(a.scope(ALL_SCOPE).worst",
     t("test_devices_figure_is_the_worst_table")),
    ("devices-figure-weak", "devices/accuracy.py", "max(a.scope(REGIONS[2]).rms", "min(a.scope(REGIONS[2]).rms",
     t("test_devices_figure_is_the_worst_table")),
    ("current-floor", "devices/sweep.py", "return float(max(np.max(np.abs(c[off])) for c in chans))",
     "return float(min(np.max(np.abs(c[off])) for c in chans))",
     t("test_current_floor_is_the_largest_off_current_of_both_steps")),
    ("current-floor-inner", "devices/sweep.py", "return float(max(np.max(np.abs(c[off]))",
     "return float(max(np.min(np.abs(c[off]))", t("test_current_floor_is_the_largest_off_current_of_both_steps")),
    # trajectories
    ("trajectory-window", "devices/trajectory.py", "return min(t_in, t_dep), t_in, t_out",
     "return max(t_in, t_dep), t_in, t_out",
     t("tests/test_trajectory.py::test_window_starts_at_the_earlier_of_input_trip_and_output_departure",
       "test_swing_relates_node_errors_to_the_largest_on_current_and_reports_the_largest_shift")),
    ("trajectory-error-stats", "devices/trajectory.py", "float(e.max()))", "float(e.min()))",
     t("test_error_stats_worst_is_the_largest_weighted_error")),
    ("trajectory-drain-or-source", "devices/trajectory.py", "e_on = np.maximum(", "e_on = np.minimum(",
     t("test_device_result_takes_the_larger_of_drain_and_source")),
    ("trajectory-worst-at", "devices/trajectory.py", "k = int(np.argmax(np.where(w > 0, e_on, -1.0)))",
     "k = int(np.argmin(np.where(w > 0, e_on, -1.0)))", t("test_device_result_takes_the_larger_of_drain_and_source")),
    ("trajectory-local", "devices/trajectory.py", "e_loc = np.maximum(", "e_loc = np.minimum(",
     t("test_device_result_takes_the_larger_of_drain_and_source")),
    ("trajectory-junction", "devices/trajectory.py", "junction = float(np.max(np.maximum(",
     "junction = float(np.min(np.maximum(", t("test_device_result_takes_the_larger_of_drain_and_source")),
    ("trajectory-junction-terminal", "devices/trajectory.py", "junction = float(np.max(np.maximum(",
     "junction = float(np.max(np.minimum(", t("test_device_result_takes_the_larger_of_drain_and_source")),
    ("trajectory-node-reference", "devices/trajectory.py", "return max(i_on[i.name] for i in c.on_node(node))",
     "return min(i_on[i.name] for i in c.on_node(node))",
     t("test_swing_relates_node_errors_to_the_largest_on_current_and_reports_the_largest_shift")),
    ("trajectory-shift", "devices/trajectory.py", "float(np.max(np.abs(shift)))", "float(np.min(np.abs(shift)))",
     t("test_swing_relates_node_errors_to_the_largest_on_current_and_reports_the_largest_shift")),
    ("trajectory-worst-device", "devices/trajectory.py", "d = max(devs, key=lambda d: d.on.worst)",
     "d = min(devs, key=lambda d: d.on.worst)", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-worst-local", "devices/trajectory.py", "loc = max((x for x in devs if x.local is not None)",
     "loc = min((x for x in devs if x.local is not None)", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-off-worst", "devices/trajectory.py", "{max(d.on.worst for d in r.devices):.3g}",
     "{min(d.on.worst for d in r.devices):.3g}", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-device-worst-run", "devices/trajectory.py", "w = max(ds, key=lambda d: d.on.worst)",
     "w = min(ds, key=lambda d: d.on.worst)", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-device-rms", "devices/trajectory.py", "rms = max(d.on.rms for d in ds)",
     "rms = min(d.on.rms for d in ds)", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-device-local", "devices/trajectory.py", "{100 * max(loc):.2f}", "{100 * min(loc):.2f}",
     t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-junction-report", "devices/trajectory.py", "junction = max(d.junction for r in results",
     "junction = min(d.junction for r in results", t("test_trajectory_section_reports_the_worst_device_and_run")),
    ("trajectory-junction-delay", "devices/trajectory.py", "jd = max(abs(r.output.junction_implied)",
     "jd = min(abs(r.output.junction_implied)", t("test_trajectory_section_reports_the_worst_device_and_run")),
    # reports, rings, SDF, crossings, peer histogram
    ("cells-report-worst", "report.py", 'c = max(mine, key=lambda c: c["ratio"])',
     'c = min(mine, key=lambda c: c["ratio"])', t("test_cells_report_names_the_worst_of_each_entry")),
    ("ring-worst", "ring/stage.py", "return max(rings, key=lambda r: abs(r.error))",
     "return min(rings, key=lambda r: abs(r.error))", t("test_ring_figure_is_the_ring_farthest_off")),
    ("sdf-least-delay", "sta/sdf.py", "if min(iopaths[key]) <= 0:", "if max(iopaths[key]) <= 0:",
     t("test_sdf_check_judges_the_lesser_of_rise_and_fall")),
    ("crossing-reached", "measure.py", "np.argmax(v[win]) if edge is Edge.RISE else np.argmin(v[win])",
     "np.argmin(v[win]) if edge is Edge.RISE else np.argmax(v[win])",
     t("test_missing_crossing_reports_the_extreme_reached")),
    ("peer-histogram-top", "verify/peer.py", "top = float(np.max(np.abs(v)))", "top = float(np.min(np.abs(v)))",
     t("test_peer_histogram_spans_the_largest_value")),
    ("peer-histogram-half", "verify/peer.py", "half = max(min_half_pct,", "half = min(min_half_pct,",
     t("test_peer_histogram_spans_the_largest_value")),
    ("peer-knot-grid", "verify/peer_runs.py", "lo, hi = float(np.min(own_ax)), float(np.max(own_ax))",
     "lo, hi = float(np.max(own_ax)), float(np.min(own_ax))",
     ("tests/test_peer_gate.py::test_a_knot_outside_our_grid_is_refused_naming_the_kit_liberty",)),
    # cell set II: the worst side-input state, the disable criterion's last crossing, the 1-D lookup
    ("states-worst-table", "characterize/nldm.py", "worst = np.max(np.stack(", "worst = np.min(np.stack(",
     ("tests/test_arc_cases.py::test_table_keeps_the_worst_state_in_either_order",)),
    ("states-worst-knots", "characterize/nldm.py", "idx = np.argmax(stack, axis=0)", "idx = np.argmin(stack, axis=0)",
     ("tests/test_arc_cases.py::test_table_keeps_the_worst_state_in_either_order",)),
    ("states-worst-point-delay", "verify/arcs.py", "slow = max(ps, key=lambda p: p.delay)",
     "slow = min(ps, key=lambda p: p.delay)",
     ("tests/test_threestate_gates.py::test_worst_points_takes_the_larger_delay_and_transition_in_either_order",
      "tests/test_threestate_gates.py::test_the_worst_of_two_states_is_judged_in_either_order")),
    ("states-worst-point-transition", "verify/arcs.py", "transition=max(tr) if tr else None",
     "transition=min(tr) if tr else None",
     ("tests/test_threestate_gates.py::test_worst_points_takes_the_larger_delay_and_transition_in_either_order",)),
    ("release-last-crossing", "measure.py", "j = int(k[-1])", "j = int(k[0])",
     ("tests/test_measure.py::test_current_release_takes_the_last_fall_not_a_kick_before_it",)),
    ("release-tail-greatest", "measure.py", "if np.max(d[tail]) >= fraction:", "if np.min(d[tail]) >= fraction:",
     ("tests/test_measure.py::test_current_release_refuses_a_driver_that_never_lets_go",)),
    ("line-lookup-interval", "verify/interp.py", "float(v[i] + a * (v[i + 1] - v[i]))",
     "float(v[i + 1] + a * (v[i + 1] - v[i]))",
     (f"{OFFGRID}::test_line_lookup_off_the_knots_and_in_the_last_interval",
      "tests/test_threestate_gates.py::test_three_state_tables_just_past_and_just_inside")),
    # interpolation faults (not min/max swaps): tests/test_interp_offgrid.py must see them too
    ("lookup-corners-transposed", "verify/interp.py",
     "a * (1 - b) * v[i + 1, j]\n        + (1 - a) * b * v[i, j + 1]",
     "a * (1 - b) * v[i, j + 1]\n        + (1 - a) * b * v[i + 1, j]",
     t(f"{OFFGRID}::test_lookup_off_grid_in_the_last_cell")),
    ("lookup-last-interval", "verify/interp.py", "np.searchsorted(index, x) - 1, 0, n - 2)",
     "np.searchsorted(index, x) - 1, 0, max(n - 3, 0))", t(f"{OFFGRID}::test_lookup_off_grid_in_the_last_cell")),
    ("lookup-index-1-only", "verify/interp.py", "return float(v[i, 0] + a * (v[i + 1, 0] - v[i, 0]))",
     "return float(v[i, 0] + b * (v[i + 1, 0] - v[i, 0]))", t(f"{OFFGRID}::test_lookup_one_index_1_only")),
    ("lookup-index-2-only", "verify/interp.py", "return float(row[j] + b * (row[j + 1] - row[j]))",
     "return float(row[j] + a * (row[j + 1] - row[j]))", t(f"{OFFGRID}::test_lookup_one_index_2_only")),
    ("implied-window-ends", "devices/trajectory.py", "return np.concatenate(([a], t[(t > a) & (t < b)], [b]))",
     "return np.concatenate((t[(t >= a) & (t <= b)],))",
     t(f"{OFFGRID}::test_implied_time_change_with_a_ratio_that_varies",
       f"{OFFGRID}::test_drift_of_a_varying_current_with_the_window_off_the_rows")),
    ("implied-ratio-interpolated", "devices/trajectory.py", "k, m = np.interp(g, t, ik), np.interp(g, t, it)",
     "k, m = np.interp(g, t, ik / it) * np.interp(g, t, it), np.interp(g, t, it)",
     t(f"{OFFGRID}::test_implied_time_change_with_a_ratio_that_varies")),
]

#: Where pytest says a test failed on an assertion (in the test, not a crash of the mutated code).
ASSERTION = re.compile(r"^tests/\S+:\d+: (AssertionError|Failed)$", re.M)


def env_for(copy: Path) -> dict:
    return dict(os.environ, PYTHONPATH=str(copy / "src"), PYTHONDONTWRITEBYTECODE="1")


def run_mutation(base: Path, row) -> subprocess.CompletedProcess:
    """Apply one row to a fresh copy of the pristine package under ``base``, run its tests against it."""
    ident, rel, old, new, tests = row
    copy = base / ident
    shutil.copytree(base / "pristine", copy)
    path = copy / "src" / "benchwire" / rel
    text = path.read_text()
    if text.count(old) != 1:
        return subprocess.CompletedProcess([], -1, f"{rel}: the reduction {old!r} is not in the code exactly once", "")
    path.write_text(text.replace(old, new))
    return run_to_end([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", "-x", "--no-header",
                           *tests], cwd=ROOT, env=env_for(copy), capture_output=True, text=True)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory) -> dict[str, subprocess.CompletedProcess]:
    """Every row's run, on as many workers as the pool would use, after proof that a subprocess with a
    copy's PYTHONPATH imports the copy."""
    base = tmp_path_factory.mktemp("mutations")
    shutil.copytree(ROOT / "src" / "benchwire", base / "pristine" / "src" / "benchwire",
                    ignore=shutil.ignore_patterns("__pycache__"))
    out = run_to_end([sys.executable, "-c", "import benchwire; print(benchwire.__file__)"], cwd=ROOT,
                         env=env_for(base / "pristine"), capture_output=True, text=True, check=True).stdout.strip()
    assert Path(out).resolve() == (base / "pristine" / "src" / "benchwire" / "__init__.py").resolve(), out
    with ThreadPoolExecutor(default_workers()) as ex:
        runs = list(ex.map(lambda row: run_mutation(base, row), MUTATIONS))
    return {row[0]: r for row, r in zip(MUTATIONS, runs)}


def test_every_mutation_names_existing_tests():
    ids = [m[0] for m in MUTATIONS]
    assert len(ids) == len(set(ids))
    for _, _, _, _, tests in MUTATIONS:
        for node in tests:
            path, name = node.split("::")
            assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.M), node


@pytest.mark.parametrize("ident, rel, old, new, tests", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_swapped_reduction_is_caught(outcomes, ident, rel, old, new, tests):
    res = outcomes[ident]
    tail = (res.stdout + res.stderr)[-3000:]
    assert res.returncode != -1, tail
    assert res.returncode != 0, f"{ident}: {rel} with {new!r} passes {', '.join(tests)}\n{tail}"
    assert res.returncode == 1 and ASSERTION.search(res.stdout), f"{ident}: not an assertion failure\n{tail}"
