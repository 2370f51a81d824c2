"""Running Magic in batch from packaged Tcl templates, in a throw-away run folder.

Templates are Tcl files with ``@{name}`` placeholders (``@`` is rare in Tcl,
unlike ``$``). Every template wraps its body in ``catch`` and prints
``BW_DONE`` last; Magic reports its own command errors on stderr without a
Tcl error, so any stderr text is treated as a failure too.
"""
from __future__ import annotations

import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path
from string import Template
from typing import Iterator

from .. import procs
from ..errors import ToolError
from ..kit import Kit
from ..templates import fill, packaged

#: Seconds a single Magic run may take before it is killed.

DONE_MARK = "BW_DONE"
ERROR_MARK = "BW_ERROR:"


class TclTemplate(Template):
    """``string.Template`` with ``@{name}`` placeholders, leaving Tcl's ``$`` alone."""

    delimiter = "@"


def template_text(package: str, name: str) -> str:
    """Text of a packaged template ``benchwire/<package>/templates/<name>``."""
    return packaged(package, name)


def render(text: str, source: str, **params: object) -> str:
    """Fill a Tcl template; a missing placeholder raises ToolError naming ``source``."""
    return fill(text, source, ToolError, TclTemplate, **params)


def tcl_quote(path: Path | str) -> str:
    """A path as a braced Tcl word (paths with braces are refused)."""
    s = str(path)
    if "{" in s or "}" in s:
        raise ToolError(f"{s}: path with braces cannot be passed to Tcl")
    return "{" + s + "}"


@contextmanager
def run_folder(prefix: str) -> Iterator[Path]:
    """A temporary run folder outside the repository, removed afterwards."""
    with tempfile.TemporaryDirectory(prefix=f"bw-{prefix}-") as d:
        yield Path(d)


def _exe(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise ToolError(f"{name} is not on PATH")
    return exe


def run_magic(kit: Kit, script: str, folder: Path, subject: Path | str) -> str:
    """Run a Magic Tcl script in batch in ``folder``; return its stdout.

    Parameters
    ----------
    kit : Kit
        Kit whose ``.magicrc`` is used.
    script : str
        Rendered Tcl script (must print ``BW_DONE`` at its end).
    folder : Path
        Run folder (current directory of Magic).
    subject : Path or str
        The file the run is about, named in every error.

    Raises
    ------
    ToolError
        When Magic exits non-zero, writes to stderr, reports a Tcl
        error, or does not reach the end of the script.
    """
    script_path = folder / "run.tcl"
    script_path.write_text(script)
    cmd = [_exe("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script_path)]
    proc = procs.run(cmd, cwd=folder)
    out, err = proc.stdout, proc.stderr.strip()
    for line in out.splitlines():
        if line.startswith(ERROR_MARK):
            raise ToolError(f"{subject}: magic: {line[len(ERROR_MARK):].strip()}")
    if err:
        raise ToolError(f"{subject}: magic reported: {' | '.join(err.splitlines()[:8])}")
    if proc.returncode != 0:
        raise ToolError(f"{subject}: magic exited with status {proc.returncode}")
    if DONE_MARK not in out.splitlines():
        tail = " | ".join(out.strip().splitlines()[-5:])
        raise ToolError(f"{subject}: magic stopped before the end of its script: {tail}")
    return out


def stage_mag(mag: Path, folder: Path) -> str:
    """Copy a ``.mag`` into the run folder (Magic then never writes beside the original).

    Returns the cell name (the file's stem).
    """
    mag = Path(mag)
    if mag.suffix != ".mag" or not mag.is_file():
        raise ToolError(f"{mag}: no such Magic layout (.mag)")
    shutil.copyfile(mag, folder / mag.name)
    return mag.stem
