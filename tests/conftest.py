"""Shared fixtures: the checkout, the default kit."""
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
