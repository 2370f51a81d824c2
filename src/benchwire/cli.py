"""Command line: one subcommand per stage, and ``all`` for the main job."""
from __future__ import annotations

import argparse
import contextlib
import importlib
import io
import json
import shutil
import sys
import time
from pathlib import Path

from . import interrupts
from .cells import CELLS, get_cell
from .errors import BenchwireError
from .fsutil import write_atomic
from .kit import load_kit
from .pool import available_cpus
from .run import MAX_EPOCH, Outcome, Run, new_run
from .scope import CORNERS, TEMPERATURES, check_corner, check_temperature

#: stage name -> (module, one-line intent, what it reads, what it writes), in main-job order.
STAGES = {
    "layout": ("benchwire.layout.stage", "draw cells in Magic from their Tcl source",
               "cells/<kit>/<cell>/<cell>.tcl", "cells/<kit>/<cell>/<cell>.mag"),
    "drc": ("benchwire.layout.drc_stage", "Magic (fast, full) and KLayout DRC",
            "cells/<kit>/<cell>/<cell>.mag",
            "nothing; fails on any violation but the untapped-cell rules of drc(full) "
            "(nwell.4, LU.2, LU.3: a lone cell has no well tap), which it prints with their counts"),
    "extract": ("benchwire.extract.stage", "Magic extraction: plain and RC netlists",
                "cells/<kit>/<cell>/<cell>.mag", "cells/<kit>/<cell>/<cell>.spice and <cell>.rc.spice"),
    "lvs": ("benchwire.lvs.stage", "netgen LVS against the schematic netlist; the RC netlist against the "
            "schematic and a fresh extraction of the layout",
            "<cell>.spice, <cell>.rc.spice, <cell>.sch.spice and <cell>.mag",
            "nothing; fails unless a unique match and the RC check passes"),
    "characterize": ("benchwire.characterize.stage", "ngspice NLDM characterisation",
                     "<cell>.rc.spice (checked against <cell>.sch.spice, <cell>.spice and <cell>.mag), "
                     "the kit's tt header and models",
                     "runs/<kit>/<corner>/<cell>.json (ngspice results in the cache)"),
    "verify": ("benchwire.verify.stage",
               "a candidate Liberty against direct ngspice and the kit's tables; a missed gate fails the run "
               "and is recorded for liberty",
               "runs/<kit>/<corner>/<cell>.json, <cell>.rc.spice and <cell>.spice, the kit's tables",
               "the candidate Liberty in the run folder, runs/<kit>/<corner>/<cell>.verdicts.json, "
               "reports/verify_<cell>.json, reports/peer_<cell>.png"),
    "liberty": ("benchwire.liberty.stage",
                "write the Liberty file, leaving out every cell and arc whose gate verify missed",
                "runs/<kit>/<corner>/<cell>.json and <cell>.verdicts.json (refused when missing or of "
                "another result)",
                "liberty/benchwire_<kit>_<corner>.lib, the left-out rows of PENDING.md"),
    "sta": ("benchwire.sta.stage", "OpenSTA reads Liberty, netlist and SDF",
            "liberty/*.lib", "SDF and OpenSTA logs in the run folder; a cell not in the library is skipped, "
                             "named with why"),
    "synth": ("benchwire.synth.stage", "Yosys maps a small design to the library",
              "liberty/benchwire_<kit>_<corner>.lib", "mapped netlist and logs in the run folder; a named cell "
                                                     "not in the library is skipped, named with why"),
    "ring": ("benchwire.ring.stage", "ring frequency: ngspice against OpenSTA",
             "the Liberty and <cell>.rc.spice", "reports/ring.json; a cell not in the library is skipped, "
                                                "named with why, and its old ring dropped"),
    "path": ("benchwire.path.stage", "six-stage mixed-cell path delay: ngspice against OpenSTA",
             "the Liberty and each chain cell's <cell>.rc.spice",
             "reports/path.json; not timed (n/a, named with why) when a chain cell or arc is not in the library"),
    "devices": ("benchwire.devices.stage", "FET current tables from ngspice DC sweeps, checked at held-out points",
                "the kit's FET models, the device sizes of every <cell>.rc.spice",
                "reports/devices.md (tables in the cache)"),
    "symmetry": ("benchwire.symmetry.stage", "harmonic and Gummel symmetry benches on kit FETs and tables",
                 "the kit's FET models and the device tables",
                 "reports/symmetry.tsv, reports/symmetry.md, reports/symmetry_*.png"),
}

#: stage -> the programs it runs, each looked up on PATH before the first stage of a command starts.
TOOLS = {
    "layout": ("magic",),
    "drc": ("magic", "klayout"),
    "extract": ("magic",),
    "lvs": ("netgen", "magic"),
    "characterize": ("ngspice", "magic"),
    "verify": ("ngspice", "magic"),
    "liberty": (),
    "sta": ("sta",),
    "synth": ("yosys", "sta"),
    "ring": ("ngspice", "sta", "magic"),
    "path": ("ngspice", "sta", "magic"),
    "devices": ("ngspice",),
    "symmetry": ("ngspice",),
}

DEFAULT_CELLS = tuple(CELLS)
DEFAULT_KIT = "sky130A"

_EPILOG = f"""\
workers: ngspice runs go to a pool of --jobs workers, by default $BENCHWIRE_JOBS or the
CPUs this process may use ({available_cpus()} here).
cells: --cell updates the named cells in the library and the reports and keeps the others
(their last results); a cell named twice is one cell.
outputs: committed files under cells/, liberty/ and reports/, each rewritten only when one of
its values changes (a rerun that reproduces them leaves the checkout clean); characterisation
results under runs/<kit>/<corner>/; tool work folders and the ledger of each invocation in its
own runs/<kit>/<date>-<pid>-<id>/; ngspice results cached under $BENCHWIRE_CACHE
(default ~/.cache/benchwire), keyed by the deck, every file it includes and the ngspice version.
Before the first stage: $BENCHWIRE_JOBS (a whole number >= 1), $SOURCE_DATE_EPOCH (whole seconds,
0 to {MAX_EPOCH}; replaces the clock in the run's stamp), the cache folder (writable) and the
programs of the chosen stages on PATH (magic, klayout, netgen, ngspice, sta, yosys) are checked;
any error in these, or in writing an output, is one line and exit status 2.
The run ends with a summary: each stage's verdict (pass, fail, n/a) with its figure and bar,
the files written, the total time; the exit status is 1 when any stage's verdict is fail (a
missed accuracy gate included: verify records it and the run goes on, so that the liberty stage
writes the library without the missed cells and arcs), 2 for an error.
"""


def repo_root(start: Path | None = None) -> Path:
    """The benchwire checkout holding ``cells/`` (searched upward from ``start``)."""
    here = (start or Path.cwd()).resolve()
    for d in (here, *here.parents):
        if (d / "pyproject.toml").exists() and (d / "cells").is_dir():
            return d
    raise BenchwireError(f"{here}: no benchwire checkout (pyproject.toml with cells/) here or above")


class _Tee(io.TextIOBase):
    """Write to the terminal and keep a copy."""

    def __init__(self, out):
        self.out, self.buf = out, io.StringIO()

    def write(self, s):
        self.out.write(s)
        self.buf.write(s)
        return len(s)

    def flush(self):
        self.out.flush()


def run_stage(stage: str, run: Run, ledger: dict) -> int:
    """Run one stage; record its status, verdict and printed lines in ``ledger`` and the run folder.

    A stage that ends non-zero has failed whatever verdict it recorded; one that records
    none passes with no figure.
    """
    with interrupts.held():  # an interrupt inside a C extension's import would come out as an ImportError
        module = importlib.import_module(STAGES[stage][0])
    tee = _Tee(sys.stdout)
    status = 1
    run.log.stage = stage
    started = time.monotonic()
    try:
        with contextlib.redirect_stdout(tee):
            status = int(module.main(run) or 0)
    finally:
        out = run.log.outcomes.get(stage)
        if status and (out is None or out.verdict != "fail"):
            run.log.outcomes[stage] = Outcome("fail", out.figure if out else f"stage status {status}",
                                              out.bar if out else "")
        elif out is None:
            run.log.outcomes[stage] = Outcome("pass", "-")
        run.log.stage = None
        ledger[stage] = {"status": status, "cells": list(run.cells), "seconds": round(time.monotonic() - started, 1),
                         "outcome": run.log.outcomes[stage].__dict__,
                         "lines": tee.buf.getvalue().splitlines()}
        write_atomic(run.folder / "ledger.json",
                     json.dumps({"stamp": run.stamp.to_dict(), "stages": ledger}, indent=1) + "\n")
    return status


def check_tools(stages: list[str]) -> None:
    """Refuse, before any stage runs, when a program one of ``stages`` runs is not on PATH.

    Raises
    ------
    BenchwireError
        One line naming each missing program and the stages that run it.
    """
    missing: dict[str, list[str]] = {}
    for stage in stages:
        for tool in TOOLS[stage]:
            if shutil.which(tool) is None:
                missing.setdefault(tool, []).append(stage)
    if missing:
        raise BenchwireError("; ".join(
            f"{tool} is not on PATH (stage{'s' if len(need) > 1 else ''} {', '.join(need)} "
            f"run{'' if len(need) > 1 else 's'} it)" for tool, need in missing.items()))


def os_error_line(exc: OSError) -> str:
    """One line for an OSError no layer turned into a BenchwireError: the file(s) and the reason."""
    names = [str(n) for n in (exc.filename, exc.filename2) if n is not None]
    why = exc.strerror or str(exc)
    return f"{' -> '.join(names)}: {why}" if names else why


def _jobs(text: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if n < 1:
        raise argparse.ArgumentTypeError("needs at least one worker")
    return n


def _common() -> argparse.ArgumentParser:
    """Options every stage takes, before or after the stage name."""
    p = argparse.ArgumentParser(add_help=False)
    p.add_argument("--kit", default=argparse.SUPPRESS, help=f"process kit (default {DEFAULT_KIT})")
    p.add_argument("--cell", action="append", dest="cells", default=argparse.SUPPRESS,
                   help=f"cell name, repeatable (default {', '.join(DEFAULT_CELLS)})")
    p.add_argument("--root", type=Path, default=argparse.SUPPRESS,
                   help="benchwire checkout (default: found from the current folder)")
    p.add_argument("--jobs", "-j", type=_jobs, default=argparse.SUPPRESS,
                   help="pool workers for ngspice runs (default $BENCHWIRE_JOBS, else the usable CPUs)")
    p.add_argument("--corner", default=argparse.SUPPRESS,
                   help=f"process corner; built: {', '.join(CORNERS)} (others are rows of PENDING.md)")
    p.add_argument("--temp", default=argparse.SUPPRESS,
                   help="temperature in degrees C; built: "
                        f"{', '.join(f'{t:g}' for t in TEMPERATURES)} (the sweep is a row of PENDING.md)")
    return p


def build_parser() -> argparse.ArgumentParser:
    common = _common()
    fmt = argparse.RawDescriptionHelpFormatter
    parser = argparse.ArgumentParser(prog="benchwire", description=__doc__, parents=[common],
                                     epilog=_EPILOG, formatter_class=fmt)
    sub = parser.add_subparsers(dest="stage", required=True, metavar="STAGE")
    for name, (_, intent, reads, writes) in STAGES.items():
        sub.add_parser(name, parents=[common], help=intent, formatter_class=fmt, epilog=_EPILOG,
                       description=f"{intent}.\n\nreads:  {reads}\nwrites: {writes}")
    sub.add_parser("all", parents=[common], help="main job: every stage in order, then reports/spine.md",
                   formatter_class=fmt, epilog=_EPILOG,
                   description="Every stage in order (" + ", ".join(STAGES) + "), then "
                               "reports/spine.md from this run's own records.\n\n"
                               "reads:  what each stage reads\nwrites: what each stage writes, and reports/spine.md")
    return parser


def main(argv: list[str] | None = None) -> int:
    """Run a stage or the main job; exit status 0, 1 (a stage's verdict is fail), 2 (an error) or 130
    (interrupted).

    SIGINT and SIGTERM stop the run with one line and status 130 wherever they come, also when
    an error they caused (a tool they killed, an import they broke) or a dropped exception
    came first.
    """
    restore = interrupts.install()
    now = {"stage": None}
    try:
        # parsing too: an interrupt while the parser is built stops the run like any other
        args = build_parser().parse_args(argv)
        return _command(args, now)
    except BaseException as exc:
        if isinstance(exc, KeyboardInterrupt) or interrupts.received():
            return _interrupted(now["stage"])
        raise
    finally:
        restore()


def _command(args: argparse.Namespace, now: dict) -> int:
    """The stages ``args`` name, in order, then the summary; ``now["stage"]`` is the one running."""
    kit_name = getattr(args, "kit", DEFAULT_KIT)
    cells = tuple(dict.fromkeys(getattr(args, "cells", DEFAULT_CELLS)))
    run = None
    started = time.monotonic()
    try:
        root = repo_root(getattr(args, "root", None))
        if hasattr(args, "corner"):
            check_corner(args.corner)
        if hasattr(args, "temp"):
            check_temperature(args.temp)
        kit = load_kit(kit_name)
        for name in cells:
            get_cell(name)
        stages = list(STAGES) if args.stage == "all" else [args.stage]
        check_tools(stages)
        run = new_run(kit, cells, root, getattr(args, "jobs", None))
        print(f"benchwire: run folder {run.show(run.folder)}; {run.stamp.line()}", flush=True)
        ledger: dict = {}
        status = 0
        for stage in stages:
            interrupts.check()
            now["stage"] = stage
            print(f"== benchwire {stage}", flush=True)
            status = run_stage(stage, run, ledger)
            if status:
                print(f"benchwire: stage {stage} failed (status {status})", file=sys.stderr)
                break
        now["stage"] = None
        interrupts.check()
        if args.stage == "all":
            with interrupts.held():
                from .report import write_cells, write_spine

            if status == 0:
                write_cells(run, ledger)
            write_spine(run)
        _summary(run, args.stage, stages, started)
        interrupts.check()
        # a stage that recorded a missed gate and went on (verify) fails the run all the same
        return status or int(any(o.verdict == "fail" for o in run.log.outcomes.values()))
    except (BenchwireError, OSError) as exc:
        interrupts.check()  # an error that followed an interrupt (a tool it stopped): the interrupt ends the run
        # an OSError here is one no layer named (a write outside fsutil): one line all the same
        line = os_error_line(exc) if isinstance(exc, OSError) else str(exc)
        print(f"benchwire: error: {line}", file=sys.stderr)
        stage = now["stage"]
        if run is not None and stage is not None:
            run.log.outcomes[stage] = Outcome("fail", "error: " + line.splitlines()[0])
            try:
                _summary(run, args.stage, list(STAGES) if args.stage == "all" else [args.stage], started)
            except OSError:
                pass  # standard output itself failing: the error line above is what is left to say
        return 2


def _interrupted(stage: str | None) -> int:
    """Say that the run was interrupted (one line on standard error); its exit status."""
    interrupts.ignore()  # a second Ctrl-C cuts neither the line nor the clean-up
    print(interrupts.line(stage), file=sys.stderr, flush=True)
    return interrupts.STATUS


def _summary(run: Run, command: str, stages: list[str], started: float) -> None:
    """Print the closing summary of ``run`` on standard output."""
    with interrupts.held():
        from .report import format_summary, pending_rows

    try:
        rows = pending_rows(run.root)
    except BenchwireError:
        rows = []
    print(format_summary(run, command, stages, time.monotonic() - started, rows), end="", flush=True)


if __name__ == "__main__":
    sys.exit(main())
