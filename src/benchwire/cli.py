"""Command line: one subcommand per stage, and ``all`` for the main job."""
from __future__ import annotations

import argparse
import contextlib
import importlib
import io
import json
import signal
import sys
from pathlib import Path

from .cells import CELLS, get_cell
from .errors import BenchwireError
from .fsutil import write_atomic
from .kit import load_kit
from .pool import available_cpus
from .run import Run, new_run

#: stage name -> (module, one-line intent, what it reads, what it writes), in main-job order.
STAGES = {
    "layout": ("benchwire.layout.stage", "draw cells in Magic from their Tcl source",
               "cells/<kit>/<cell>/<cell>.tcl", "cells/<kit>/<cell>/<cell>.mag"),
    "drc": ("benchwire.layout.drc_stage", "Magic (fast, full) and KLayout DRC",
            "cells/<kit>/<cell>/<cell>.mag", "nothing; fails on a violation"),
    "extract": ("benchwire.extract.stage", "Magic extraction: plain and RC netlists",
                "cells/<kit>/<cell>/<cell>.mag", "cells/<kit>/<cell>/<cell>.spice and <cell>.rc.spice"),
    "lvs": ("benchwire.lvs.stage", "netgen LVS against the schematic netlist",
            "<cell>.spice and <cell>.sch.spice", "nothing; fails unless a unique match"),
    "characterize": ("benchwire.characterize.stage", "ngspice NLDM characterisation",
                     "<cell>.rc.spice, the kit's tt header and models",
                     "runs/<kit>/<corner>/<cell>.json (ngspice results in the cache)"),
    "liberty": ("benchwire.liberty.stage", "write the Liberty file",
                "runs/<kit>/<corner>/<cell>.json", "liberty/benchwire_<kit>_<corner>.lib"),
    "sta": ("benchwire.sta.stage", "OpenSTA reads Liberty, netlist and SDF",
            "liberty/*.lib", "SDF and OpenSTA logs in the run folder"),
    "synth": ("benchwire.synth.stage", "Yosys maps a small design to the library",
              "liberty/benchwire_<kit>_<corner>.lib", "mapped netlist and logs in the run folder"),
    "verify": ("benchwire.verify.stage", "Liberty against direct ngspice and the kit's tables",
               "the Liberty, <cell>.rc.spice and <cell>.spice, the kit's tables",
               "reports/verify_<cell>.json, reports/peer_<cell>.png"),
    "ring": ("benchwire.ring.stage", "ring frequency: ngspice against OpenSTA",
             "the Liberty and <cell>.rc.spice", "reports/ring.json"),
    "path": ("benchwire.path.stage", "six-stage mixed-cell path delay: ngspice against OpenSTA",
             "the Liberty and each chain cell's <cell>.rc.spice", "reports/path.json"),
    "devices": ("benchwire.devices.stage", "FET current tables from ngspice DC sweeps, checked at held-out points",
                "the kit's FET models, the device sizes of every <cell>.rc.spice",
                "reports/devices.md (tables in the cache)"),
    "symmetry": ("benchwire.symmetry.stage", "harmonic and Gummel symmetry benches on kit FETs and tables",
                 "the kit's FET models and the device tables",
                 "reports/symmetry.tsv, reports/symmetry.md, reports/symmetry_*.png"),
}

DEFAULT_CELLS = tuple(CELLS)
DEFAULT_KIT = "sky130A"

_EPILOG = f"""\
workers: ngspice runs go to a pool of --jobs workers, by default $BENCHWIRE_JOBS or the
CPUs this process may use ({available_cpus()} here).
outputs: committed files under cells/, liberty/ and reports/; characterisation results under
runs/<kit>/<corner>/; tool work folders and the ledger of each invocation in its own
runs/<kit>/<date>-<pid>-<id>/; ngspice results cached under $BENCHWIRE_CACHE
(default ~/.cache/benchwire), keyed by the deck, every file it includes and the ngspice version.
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
    """Run one stage; record its status and printed lines in ``ledger`` and the run folder."""
    module = importlib.import_module(STAGES[stage][0])
    tee = _Tee(sys.stdout)
    status = 1
    try:
        with contextlib.redirect_stdout(tee):
            status = int(module.main(run) or 0)
    finally:
        ledger[stage] = {"status": status, "cells": list(run.cells), "lines": tee.buf.getvalue().splitlines()}
        write_atomic(run.folder / "ledger.json",
                     json.dumps({"stamp": run.stamp.to_dict(), "stages": ledger}, indent=1) + "\n")
    return status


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


def _terminate(signum, frame):
    raise KeyboardInterrupt


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    kit_name = getattr(args, "kit", DEFAULT_KIT)
    cells = tuple(getattr(args, "cells", DEFAULT_CELLS))
    previous = signal.signal(signal.SIGTERM, _terminate)
    stage = None
    try:
        root = repo_root(getattr(args, "root", None))
        kit = load_kit(kit_name)
        for name in cells:
            get_cell(name)
        run = new_run(kit, cells, root, getattr(args, "jobs", None))
        print(f"benchwire: run folder {run.show(run.folder)}; {run.stamp.line()}", flush=True)
        stages = list(STAGES) if args.stage == "all" else [args.stage]
        ledger: dict = {}
        status = 0
        for stage in stages:
            print(f"== benchwire {stage}", flush=True)
            status = run_stage(stage, run, ledger)
            if status:
                print(f"benchwire: stage {stage} failed (status {status})", file=sys.stderr)
                break
        stage = None
        if args.stage == "all":
            from .report import write_cells, write_spine

            if status == 0:
                print(f"report: wrote {run.show(write_cells(run, ledger))}")
            print(f"report: wrote {run.show(write_spine(run, ledger))}")
        return status
    except BenchwireError as exc:
        print(f"benchwire: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        where = f" in stage {stage}" if stage else ""
        print(f"benchwire: interrupted{where}; finished ngspice runs are cached, run again to resume",
              file=sys.stderr, flush=True)
        return 130
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
