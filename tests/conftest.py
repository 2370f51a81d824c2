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
