"""Run an EDA tool in its own run folder; a non-zero exit is an error naming the subject."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import procs
from .errors import ToolError


def run_tool(cmd: list[str], cwd: Path, subject: object, label: str) -> subprocess.CompletedProcess:
    """Run ``cmd`` in ``cwd`` with no standard input.

    No time limit is set: results never depend on how fast the machine is. The tool
    dies with benchwire (:func:`benchwire.procs.run`).

    Raises
    ------
    ToolError
        ``"<subject>: <label> exited with N: <last lines>"`` on a non-zero exit.
    """
    proc = procs.run(cmd, cwd=cwd)
    if proc.returncode != 0:
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-5:])
        raise ToolError(f"{subject}: {label} exited with {proc.returncode}: {tail}")
    return proc
