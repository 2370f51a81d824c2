"""Shared fixtures: the checkout, the default kit, runs and scratch checkouts."""
import shutil
from pathlib import Path

import pytest

from benchwire.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def kit():
    return load_kit("sky130A")


@pytest.fixture(scope="session")
def make_run(kit):
    """A run of the stages on ``cells`` in the checkout ``root``, with its own run folder."""
    from benchwire.run import new_run

    def make(root, cells=("bw_inv_1",), jobs=None):
        return new_run(kit, tuple(cells), root, jobs)

    return make


def pending_figure(row: str, value: float, bar: float, ceiling: float, what: str = "figure") -> None:
    """Hold a measured figure that is the PENDING.md row ``row``: an expected failure, strictly.

    Fails when the row is not in PENDING.md, when ``value`` meets ``bar`` (the row must then
    go), and when it passes ``ceiling`` (a regression); otherwise an expected failure naming
    the row.
    """
    from benchwire.report import pending_rows

    if row not in pending_rows(ROOT):
        pytest.fail(f"PENDING.md has no row {row}, but {what} {value:.4g} is over its bar {bar:.4g}")
    if not value <= ceiling:
        pytest.fail(f"PENDING.md row {row}: {what} {value:.4g} regressed past the ceiling {ceiling:.4g}")
    if value <= bar:
        pytest.fail(f"PENDING.md row {row}: {what} {value:.4g} meets the bar {bar:.4g}; remove the row")
    pytest.xfail(f"PENDING.md row {row}: {what} {value:.4g} over the bar {bar:.4g}, "
                 f"within the ceiling {ceiling:.4g}")


def make_scratch(dest: Path, root: Path = ROOT) -> Path:
    """A scratch checkout at ``dest``: cells/ and liberty/ copied, PENDING.md and a pyproject.toml."""
    dest.mkdir(parents=True)
    shutil.copytree(root / "cells", dest / "cells")
    shutil.copytree(root / "liberty", dest / "liberty")
    shutil.copyfile(root / "PENDING.md", dest / "PENDING.md")
    (dest / "pyproject.toml").write_text("")
    return dest


@pytest.fixture
def scratch(tmp_path) -> Path:
    """A scratch checkout of this test's own, in which the command line may write."""
    return make_scratch(tmp_path / "checkout")


@pytest.fixture(scope="session")
def library(kit, tmp_path_factory):
    """Every cell characterised afresh from its extracted netlist (one flat pool), and the Liberty
    written from those results in a temp folder: (results by cell name, Liberty path)."""
    from benchwire.cells import CELLS
    from benchwire.characterize.flow import characterize_cells
    from benchwire.liberty.stage import build_liberty

    results = characterize_cells(kit, list(CELLS.values()), ROOT)
    lib = build_liberty(kit, results, tmp_path_factory.mktemp("library") / "fresh.lib")
    return {r.cell.name: r for r in results}, lib


@pytest.fixture(scope="session")
def verified(kit, library, tmp_path_factory):
    """Verify results of the fresh library, computed once per cell on first use."""
    from benchwire.cells import get_cell
    from benchwire.verify.stage import verify_cell

    done: dict = {}
    plots = tmp_path_factory.mktemp("plots")

    def get(name: str):
        if name not in done:
            done[name] = verify_cell(kit, get_cell(name), ROOT, library[1], plot=plots / f"peer_{name}.png")
        return done[name]

    return get


@pytest.fixture(scope="session")
def planted(kit, library, tmp_path_factory):
    """``planted(cell, fault, mutate)``: verify_cell of ``cell`` on a copy of the fresh Liberty whose text
    ``mutate`` changed (the copy is named ``<fault>.lib``, so errors name the fault)."""
    from benchwire.cells import get_cell
    from benchwire.verify.stage import verify_cell

    folder = tmp_path_factory.mktemp("planted")
    text = library[1].read_text()

    def run(cell: str, fault: str, mutate):
        path = folder / f"{fault}.lib"
        path.write_text(mutate(text))
        return verify_cell(kit, get_cell(cell), ROOT, path)

    return run
