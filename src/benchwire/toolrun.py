"""Run an EDA tool in its own run folder; a non-zero exit is an error naming the subject."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .errors import ToolError
from .procs import child_setup


def run_tool(cmd: list[str], cwd: Path, subject: object, label: str) -> subprocess.CompletedProcess:
    """Run ``cmd`` in ``cwd`` with no standard input.

    No time limit is set: results never depend on how fast the machine is. The tool
    dies with benchwire (:func:`benchwire.procs.child_setup`).

    Raises
    ------
    ToolError
        ``"<subject>: <label> exited with N: <last lines>"`` on a non-zero exit.
    """
    proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False,
                          preexec_fn=child_setup)
    if proc.returncode != 0:
        tail = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-5:])
        raise ToolError(f"{subject}: {label} exited with {proc.returncode}: {tail}")
    return proc
