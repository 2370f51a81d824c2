"""Peer histogram: rise/fall split, bins that hold every value, labels, the PNG write."""
import struct

import numpy as np
import pytest

from benchwire.verify.peer import (EDGE_TABLES, PEER_MEDIAN_PLAIN, PEER_MEDIAN_RC, PeerError, bin_edges,
                                   histogram_data, plot_histogram, series_label, split_by_edge)

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def synthetic(rise_pct: float, fall_pct: float, n: int = 6, seed: int = 0) -> list[PeerError]:
    """Errors around ``rise_pct`` on rise tables and ``fall_pct`` on fall tables (synthetic, not measured)."""
    rng = np.random.default_rng(seed)
    out = []
    for table in TABLES:
        centre = rise_pct if "rise" in table else fall_pct
        for i in range(n):
            kit = 20e-12 * (1 + i)
            rel = (centre + rng.normal(0, 3)) / 100
            out.append(PeerError(table, 10e-12 * (i + 1), 1e-15 * (i + 1), kit * (1 + rel), kit))
    return out


def groups():
    return {"extracted": synthetic(30, 4, seed=1), "plain": synthetic(45, 12, seed=2),
            "kit netlist": synthetic(-20, 2, seed=3)}


def test_split_by_edge_puts_each_table_on_its_edge():
    errs = synthetic(30, 4)
    split = split_by_edge(errs)
    assert set(split) == {"rise", "fall"}
    assert {e.table for e in split["rise"]} == {"cell_rise", "rise_transition"}
    assert {e.table for e in split["fall"]} == {"cell_fall", "fall_transition"}
    assert len(split["rise"]) + len(split["fall"]) == len(errs)
    assert all(abs(e.rel_error - 0.30) < 0.15 for e in split["rise"])
    assert all(abs(e.rel_error - 0.04) < 0.15 for e in split["fall"])


def test_split_by_edge_keeps_empty_edge_and_order():
    errs = [PeerError("cell_fall", 1e-11, 1e-15, 1.1, 1.0), PeerError("fall_transition", 2e-11, 1e-15, 0.9, 1.0)]
    split = split_by_edge(errs)
    assert split["rise"] == []
    assert split["fall"] == errs


def test_split_by_edge_rejects_unknown_table():
    with pytest.raises(ValueError, match="'setup_rise'"):
        split_by_edge([PeerError("setup_rise", 1e-11, 1e-15, 1.0, 1.0)])


@pytest.mark.parametrize("values", [[0.5, -2.0], [-87.3, 12.0, 3.0], [30.0, -29.9], [149.99], [-401.0, 5.0], []])
def test_bin_edges_cover_every_value_symmetrically(values):
    edges = bin_edges(values)
    assert np.all(np.diff(edges) > 0)
    assert edges[0] == -edges[-1]
    assert edges[-1] >= 30.0
    assert 0.0 in edges
    assert len(edges) - 1 <= 48
    if values:
        assert edges[-1] >= max(abs(v) for v in values)
        assert np.histogram(values, bins=edges)[0].sum() == len(values)


def test_bin_edges_round_up_to_the_step():
    assert bin_edges([-31.0, 2.0])[-1] == 35.0
    assert bin_edges([10.0])[-1] == 30.0


def test_bin_edges_reject_non_finite():
    with pytest.raises(ValueError, match="not finite"):
        bin_edges([1.0, np.nan])


def test_series_label_says_what_is_compared():
    errs = [PeerError("cell_rise", 1e-11, 1e-15, 1.0 + d, 1.0) for d in (0.02, -0.04, 0.06)]
    assert series_label("extracted", errs) == "own cell, extracted netlist vs kit tables (median |e| 4.0 %, n=3)"
    assert series_label("kit netlist", errs).startswith("kit's own netlist vs kit tables (")
    with pytest.raises(ValueError, match="'nokit'"):
        series_label("nokit", errs)


def test_histogram_data_counts_every_value_on_its_edge():
    g = groups()
    edges, panels = histogram_data(g)
    assert set(panels) == set(EDGE_TABLES)
    for edge, series in panels.items():
        assert [s.kind for s in series] == ["extracted", "plain", "kit netlist"]
        for s in series:
            n = len(split_by_edge(g[s.kind])[edge])
            assert s.counts.sum() == n == len(s.values_pct)
            assert edges[0] <= s.values_pct.min() and s.values_pct.max() <= edges[-1]
            assert f"n={n}" in s.label
    rise = {s.kind: s for s in panels["rise"]}
    fall = {s.kind: s for s in panels["fall"]}
    assert rise["extracted"].median_abs_pct > 20 > 8 > fall["extracted"].median_abs_pct
    assert rise["extracted"].bar_pct == pytest.approx(100 * PEER_MEDIAN_RC)
    assert rise["plain"].bar_pct == pytest.approx(100 * PEER_MEDIAN_PLAIN)
    assert rise["kit netlist"].bar_pct is None


def test_histogram_data_does_not_clip_large_errors():
    errs = [PeerError("cell_rise", 1e-11, 1e-15, 2.3, 1.0), PeerError("rise_transition", 1e-11, 1e-15, 1.7, 1.0),
            PeerError("cell_fall", 1e-11, 1e-15, 0.95, 1.0)]
    edges, panels = histogram_data({"plain": errs})
    assert edges[-1] >= 130.0
    counts = panels["rise"][0].counts
    assert counts.sum() == 2
    # 70 % and 130 % sit in two different bins, each bracketing its value (clipping
    # at the range end would pile both into the last bin).
    filled = np.flatnonzero(counts)
    assert len(filled) == 2
    for i, value in zip(filled, (70.0, 130.0)):
        assert edges[i] <= value <= edges[i + 1]


def test_histogram_data_rejects_unknown_kind_and_no_data():
    with pytest.raises(ValueError, match="nokit"):
        histogram_data({"nokit": synthetic(1, 1)})
    with pytest.raises(ValueError, match="no errors"):
        histogram_data({"extracted": []})


def png_size(data: bytes) -> tuple[int, int]:
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def test_plot_histogram_writes_small_valid_png_through_temporary_name(tmp_path):
    path = tmp_path / "reports" / "peer_bw_inv_1.png"
    out = plot_histogram(groups(), path, "bw_inv_1 vs sky130_fd_sc_hd__inv_1",
                         footnote="commit 0000000, 2000-01-01, ngspice (synthetic data)")
    assert out == path
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    width, height = png_size(data)
    assert (width, height) == (720, 480)
    assert len(data) < 200_000
    assert b"Software" not in data
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]


def test_plot_histogram_is_reproducible_and_keeps_old_signature(tmp_path):
    a = plot_histogram(groups(), tmp_path / "a.png", "bw_inv_1 vs sky130_fd_sc_hd__inv_1")
    b = plot_histogram(groups(), tmp_path / "b.png", "bw_inv_1 vs sky130_fd_sc_hd__inv_1")
    assert a.read_bytes() == b.read_bytes()


def test_plot_histogram_with_one_edge_only(tmp_path):
    errs = [PeerError("cell_fall", 1e-11, 1e-15, 1.04, 1.0), PeerError("fall_transition", 1e-11, 1e-15, 0.97, 1.0)]
    path = plot_histogram({"extracted": errs}, tmp_path / "p.png", "bw_inv_1 vs sky130_fd_sc_hd__inv_1")
    assert path.read_bytes()[:8] == PNG_SIGNATURE


def test_plot_histogram_failure_leaves_no_file(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        plot_histogram({"nokit": synthetic(1, 1)}, tmp_path / "p.png", "x")
    assert list(tmp_path.iterdir()) == []
