"""One benchwire invocation: its own run folder and the provenance stamped on what it writes."""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import procs
from .errors import BenchwireError
from .fsutil import check_cache, make_folder, publish
from .kit import Kit
from .pool import default_workers
from .spice.models import MODEL_SET, model_set
from .spice.runner import ngspice_version


@dataclass(frozen=True)
class Stamp:
    """Provenance of one run, written into every report and Liberty header it makes.

    Attributes
    ----------
    date : str
        UTC date and time of the run's start (ISO 8601); ``$SOURCE_DATE_EPOCH``
        (seconds) replaces the clock when set, for reproducible outputs.
    commit : str
        The checkout's git commit, with ``-dirty`` when tracked files differ from it.
    kit : str
        Process kit name.
    models : str
        Model set description.
    model_digest : str
        SHA-256 of the model files (subset and parameter files) of the tt corner.
    ngspice : str
        ngspice version (``ngspice-45``), or :data:`NGSPICE_NOT_USED` when ngspice is not on
        PATH (a run of stages that do not run it).
    """

    date: str
    commit: str
    kit: str
    models: str
    model_digest: str
    ngspice: str

    def to_dict(self) -> dict[str, str]:
        return asdict(self)

    def line(self) -> str:
        """One line for a report or a Liberty comment."""
        return (f"commit {self.commit}, {self.date}; kit {self.kit}, model files sha256 "
                f"{self.model_digest[:16]}; {self.ngspice}")


#: Latest ``$SOURCE_DATE_EPOCH`` taken (s): 9999-12-31T23:59:59Z, the last date with a four-digit year.
MAX_EPOCH = 253402300799


def source_date_epoch() -> int | None:
    """``$SOURCE_DATE_EPOCH`` in whole seconds since 1970 (read now); None when unset or empty.

    Raises
    ------
    BenchwireError
        Naming the variable unless it is whole seconds from 0 to :data:`MAX_EPOCH`.
    """
    text = os.environ.get("SOURCE_DATE_EPOCH", "").strip()
    if not text:
        return None
    if not (text.isascii() and text.isdigit()) or int(text) > MAX_EPOCH:
        raise BenchwireError(f"SOURCE_DATE_EPOCH={text!r}: not whole seconds from 0 to {MAX_EPOCH} "
                             "(1970-01-01T00:00:00Z to 9999-12-31T23:59:59Z)")
    return int(text)


def run_date(now: datetime | None = None) -> str:
    """ISO 8601 UTC date of a run; ``$SOURCE_DATE_EPOCH`` wins over ``now`` and the clock."""
    epoch = source_date_epoch()
    if epoch is not None:
        now = datetime.fromtimestamp(epoch, timezone.utc)
    now = now or datetime.now(timezone.utc)
    return now.astimezone(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def git_commit(root: Path) -> str:
    """Commit of the checkout at ``root`` (``-dirty`` when tracked files changed), or why there is none."""
    def git(*args: str) -> subprocess.CompletedProcess:
        return procs.run(["git", "-C", str(root), *args])
    try:
        head = git("rev-parse", "--short=12", "HEAD")
    except OSError:
        return "unknown (git not found)"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


#: The stamp's ``ngspice`` field of a run without ngspice on PATH (no stage of it runs ngspice).
NGSPICE_NOT_USED = "ngspice not used"


def ngspice_stamp() -> str:
    """The ngspice version when ngspice is on PATH, else :data:`NGSPICE_NOT_USED`."""
    if shutil.which("ngspice") is None:
        return NGSPICE_NOT_USED
    return ngspice_version()


def make_stamp(kit: Kit, root: Path, fet_corner: str = "tt") -> Stamp:
    """The stamp of a run starting now on ``kit`` in the checkout ``root``."""
    return Stamp(date=run_date(), commit=git_commit(Path(root)), kit=kit.name, models=MODEL_SET,
                 model_digest=model_set(kit, fet_corner).digest, ngspice=ngspice_stamp())


#: How a stage ends: ``fail`` (a missed gate, or an error) makes the run's exit status non-zero,
#: whether or not the stage returned 0; ``n/a`` is a stage that does not apply to the named cells.
#: A missed accuracy gate is always ``fail``: no row of PENDING.md makes it pass.
VERDICTS = ("pass", "fail", "n/a")


@dataclass(frozen=True)
class Outcome:
    """A stage's verdict with its figure and bar, for the closing summary and reports/spine.md.

    Attributes
    ----------
    verdict : str
        One of :data:`VERDICTS`.
    figure : str
        What was measured (units in the text), the same for identical runs.
    bar : str
        What the figure is held against.
    rows : tuple of str
        PENDING.md rows the stage wrote or measured (the liberty stage's left-out rows).
    """

    verdict: str
    figure: str
    bar: str = ""
    rows: tuple[str, ...] = ()

    def __post_init__(self):
        if self.verdict not in VERDICTS:
            raise BenchwireError(f"verdict {self.verdict!r} is not one of {', '.join(VERDICTS)}")


@dataclass
class RunLog:
    """What the stages of one invocation reported: verdicts and the files they wrote.

    Attributes
    ----------
    stage : str or None
        The stage running now.
    outcomes : dict
        Stage -> :class:`Outcome`.
    written : dict
        Path (as printed) -> ``new``, ``updated``, ``unchanged`` or ``written``, in order.
    """

    stage: str | None = None
    outcomes: dict = field(default_factory=dict)
    written: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Run:
    """What every stage of one invocation shares.

    Attributes
    ----------
    kit : Kit
    cells : tuple of str
        Cells the stages work on.
    root : Path
        The checkout (cells/, liberty/, reports/).
    folder : Path
        This invocation's own folder, ``runs/<kit>/<date>-<pid>-<random>/``: tool
        work folders (SDF, mapped netlists, OpenSTA and Yosys logs) and the ledger.
    jobs : int or None
        Pool workers; None for the default (``$BENCHWIRE_JOBS`` or the usable CPUs).
    stamp : Stamp
    """

    kit: Kit
    cells: tuple[str, ...]
    root: Path
    folder: Path
    jobs: int | None
    stamp: Stamp
    log: RunLog = field(default_factory=RunLog, compare=False)

    @property
    def full(self) -> bool:
        """True when the run covers every cell benchwire knows (not a ``--cell`` selection)."""
        from .cells import CELLS

        return set(self.cells) >= set(CELLS)

    def publish(self, path: Path, text: str | bytes) -> Path:
        """Write a committed output only when a value changes (see :func:`benchwire.fsutil.publish`)."""
        self.log.written[self.show(path)] = publish(path, text)
        return Path(path)

    def wrote(self, path: Path, state: str = "written", before: bytes | None = None) -> Path:
        """Record an output written some other way, for the summary.

        With ``before`` (the file's bytes before the write, ``b""`` for none) the state is
        ``new``, ``updated`` or ``unchanged`` by comparing it with the file now.
        """
        if before is not None:
            now = Path(path).read_bytes() if Path(path).exists() else b""
            state = "new" if not before else "unchanged" if now == before else "updated"
        self.log.written[self.show(path)] = state
        return Path(path)

    def outcome(self, verdict: str, figure: str, bar: str = "", rows: tuple[str, ...] = ()) -> Outcome:
        """Record the running stage's verdict (its last call wins)."""
        out = Outcome(verdict, figure, bar, tuple(rows))
        self.log.outcomes[self.log.stage or "?"] = out
        return out

    def work(self, *parts: str) -> Path:
        """A work folder inside this run's folder (created; a failure is one line naming it)."""
        return make_folder(self.folder.joinpath(*parts))

    def show(self, path: Path) -> str:
        """``path`` relative to the checkout when inside it, for printing."""
        path = Path(path)
        try:
            return str(path.resolve().relative_to(self.root.resolve()))
        except ValueError:
            return str(path)


def runs_folder(root: Path, kit: str) -> Path:
    """Where the run folders of a kit are made (not committed)."""
    return Path(root) / "runs" / kit


def new_run(kit: Kit, cells: tuple[str, ...], root: Path, jobs: int | None = None) -> Run:
    """Start a run: the environment checked, a fresh run folder and the stamp.

    ``$BENCHWIRE_JOBS`` (when ``jobs`` is None), ``$SOURCE_DATE_EPOCH`` and the cache
    folder are checked here, before any stage runs.

    Raises
    ------
    BenchwireError
        Naming the variable or the folder that is unusable.
    """
    root = Path(root).resolve()
    # a bad $BENCHWIRE_JOBS is refused now, not when the first pool starts after other stages ran
    if jobs is None:
        default_workers()
    elif jobs < 1:
        raise BenchwireError(f"jobs={jobs}: needs at least one worker")
    source_date_epoch()
    check_cache()  # every run writes there (the model subset of the stamp, ngspice results)
    stamp = make_stamp(kit, root)
    base = make_folder(runs_folder(root, kit.name))
    prefix = stamp.date.replace("-", "").replace(":", "") + f"-{os.getpid()}-"
    try:
        folder = Path(tempfile.mkdtemp(prefix=prefix, dir=base))
        os.chmod(folder, 0o777 & ~_umask())
    except OSError as exc:
        raise BenchwireError(f"{base}: cannot create the run folder: {exc.strerror or exc}") from None
    return Run(kit=kit, cells=tuple(cells), root=root, folder=folder, jobs=jobs, stamp=stamp)


def _umask() -> int:
    mask = os.umask(0o022)
    os.umask(mask)
    return mask
