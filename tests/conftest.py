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
