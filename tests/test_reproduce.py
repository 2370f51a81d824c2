"""Reports that reproduce: the main job on a fresh checkout leaves every committed output as it is.

``benchwire all`` runs through the real command line in a fresh checkout (a git repository holding
the committed cells, Liberty, reports and PENDING.md, in a folder of its own) with one worker: the
committed outputs were written in another folder by the default worker count (every core, at least
two on the machines this runs on), so one run checks both. After it, ``git status`` shows no change
and the summary lists every committed file as ``unchanged``: each figure is written to the precision
it reproduces to, each PNG's values digest covers what it shows at the precision it shows it.

Cost: on an empty ngspice cache the run is the main job itself; in CI the session's other tests have
filled most of the cache (a fully cached run with one worker: about 6 min). The cache is the session's
(``$BENCHWIRE_CACHE``): a warm entry is used only when its deck, every file it reads and the ngspice
version are the same, so reuse does not hide a difference in what is measured.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from test_partial import benchwire, committed_checkout, git

pytestmark = pytest.mark.slow


def _main_job(co: Path, jobs: str) -> subprocess.CompletedProcess:
    run = benchwire(co, "all", "--jobs", jobs)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return run


def _unchanged(co: Path, run: subprocess.CompletedProcess) -> None:
    """No committed file changed, nor any new file beside them; the summary says so file by file."""
    status = git(co, "status", "--porcelain")
    assert status == "", status + "\n" + git(co, "diff", "--stat")
    written = re.findall(r"^  (\S+) \((\w+)\)$", run.stdout, re.M)
    committed = [(p, s) for p, s in written if not p.startswith("runs/")]
    assert committed and all(s == "unchanged" for _, s in committed), committed
    listed = {p for p, _ in committed}
    for path in ("liberty/benchwire_sky130A_tt_025C_1v80.lib", "reports/spine.md", "reports/symmetry.md",
                 "reports/symmetry.tsv", "reports/symmetry_gummel_pfet_01v8.png", "reports/peer_bw_inv_1.png",
                 "reports/devices.md"):
        assert path in listed, path


def test_the_main_job_reproduces_the_committed_outputs_in_another_folder_with_one_worker(root, tmp_path):
    co = committed_checkout(tmp_path / "one" / "checkout", root)
    _unchanged(co, _main_job(co, "1"))
