"""OpenSTA runner: render a Tcl template, run ``sta`` once, fail on any warning.

OpenSTA 3.1 exits 0 after a Tcl error unless it is run with ``-exit`` and
prints its warnings on stdout, so the runner always uses
``sta -no_init -no_splash -exit <script>`` and treats every output line that
contains ``Warning`` or ``Error`` as a failure.

Templates are Tcl files under ``benchwire/sta/templates`` with ``${name}``
placeholders (``string.Template``); Tcl's own ``$var`` references must be
written ``$$var`` in a template.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import procs
from ..errors import ToolError
from ..fsutil import write_atomic
from ..templates import fill, packaged

#: Substrings that make an OpenSTA output line a failure.
FAIL_WORDS = ("Warning", "Error")

#: Tcl's own error report when a script stops (printed on stderr).
_TCL_ERROR_RE = re.compile(r"^(Error|invalid command name|can't read|wrong # args)", re.M)


@dataclass(frozen=True)
class StaResult:
    """What one OpenSTA run printed.

    Attributes
    ----------
    script : Path
        The Tcl script that was run.
    stdout : str
        Standard output (reports; OpenSTA units, ns and pF unless set otherwise).
    stderr : str
        Standard error.
    """

    script: Path
    stdout: str
    stderr: str


def template_text(name: str) -> str:
    """Read a packaged Tcl template (``benchwire/sta/templates/<name>``)."""
    return packaged("sta", name)


def render(template: str, name: str = "template", **params: object) -> str:
    """Fill a Tcl template; a missing placeholder is a ToolError naming it and the template."""
    return fill(template, f"sta template {name}", ToolError, **params)


def tcl_path(path: Path | str) -> str:
    """A path as a braced Tcl word (no substitution inside)."""
    text = str(path)
    if any(c in text for c in "{}\\"):
        raise ToolError(f"path {text!r} cannot be quoted for Tcl")
    return "{" + text + "}"


def failure_lines(text: str) -> list[str]:
    """Lines of OpenSTA output that contain ``Warning`` or ``Error``."""
    return [ln for ln in text.splitlines() if any(w in ln for w in FAIL_WORDS)]


def run_sta(script_text: str, workdir: Path, name: str = "script") -> StaResult:
    """Write ``script_text`` to ``workdir/<name>.tcl`` and run OpenSTA on it.

    Parameters
    ----------
    script_text : str
        Complete Tcl script (rendered template).
    workdir : Path
        Run folder; the script runs with this folder as its working directory.
    name : str
        Script base name, used in the file name and in messages.

    Returns
    -------
    StaResult

    Raises
    ------
    ToolError
        When ``sta`` is missing, exits non-zero, reports a Tcl error or prints any
        line containing ``Warning`` or ``Error``; the message names the script
        and the first offending line.
    """
    exe = shutil.which("sta")
    if exe is None:
        raise ToolError("OpenSTA (sta) is not on PATH")
    workdir = Path(workdir)
    script = write_atomic(workdir / f"{name}.tcl", script_text)
    proc = procs.run([exe, "-no_init", "-no_splash", "-exit", script.name], cwd=workdir)
    write_atomic(workdir / f"{name}.log", proc.stdout + proc.stderr)
    bad = failure_lines(proc.stdout) + failure_lines(proc.stderr)
    if bad:
        raise ToolError(f"sta {script}: {bad[0].strip()!r} ({len(bad)} warning/error line(s))")
    tcl = _TCL_ERROR_RE.search(proc.stderr)
    if tcl:
        line = proc.stderr[tcl.start():].splitlines()[0]
        raise ToolError(f"sta {script}: Tcl error {line.strip()!r}")
    if proc.returncode != 0:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise ToolError(f"sta {script}: exit status {proc.returncode}: {' | '.join(tail)!r}")
    return StaResult(script=script, stdout=proc.stdout, stderr=proc.stderr)
