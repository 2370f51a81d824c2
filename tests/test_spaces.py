"""Paths with spaces: a checkout and a cache in folders whose names hold a space run every stage."""
from __future__ import annotations

import re
import sys

import pytest

from conftest import make_scratch, run_to_end

#: Stages run in order on bw_inv_1 (each reads what the one before wrote).
STAGES = ("layout", "drc", "extract", "lvs", "characterize", "verify", "liberty", "sta", "synth")


@pytest.fixture(scope="module")
def spaced(tmp_path_factory):
    """A scratch checkout and an ngspice cache, both under a folder named with a space."""
    top = tmp_path_factory.mktemp("spaces") / "my work"
    return make_scratch(top / "bench wire"), top / "ngspice cache"


@pytest.mark.parametrize("stage", STAGES)
def test_stage_runs_in_a_checkout_with_a_space(spaced, stage, monkeypatch):
    checkout, cache = spaced
    monkeypatch.setenv("BENCHWIRE_CACHE", str(cache))
    proc = run_to_end([sys.executable, "-m", "benchwire.cli", "--root", str(checkout), stage,
                       "--cell", "bw_inv_1"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert "Traceback" not in proc.stderr
    assert re.search(rf"^\s+{stage}\s+pass: ", proc.stdout, re.M), proc.stdout[-2000:]
