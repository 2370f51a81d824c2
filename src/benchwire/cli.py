"""Command line: one subcommand per stage, and ``all`` for the main job."""
from __future__ import annotations

import argparse
import contextlib
import importlib
import io
import json
import sys
from pathlib import Path

from .errors import BenchwireError
from .fsutil import write_atomic
from .kit import load_kit

#: stage name -> (module, one-line intent), in main-job order.
STAGES = {
    "layout": ("benchwire.layout.stage", "draw cells in Magic from their Tcl source"),
    "drc": ("benchwire.layout.drc_stage", "Magic (fast, full) and KLayout DRC"),
    "extract": ("benchwire.extract.stage", "Magic extraction: plain and RC netlists"),
    "lvs": ("benchwire.lvs.stage", "netgen LVS against the schematic netlist"),
    "characterize": ("benchwire.characterize.stage", "ngspice NLDM characterisation"),
    "liberty": ("benchwire.liberty.stage", "write the Liberty file"),
    "sta": ("benchwire.sta.stage", "OpenSTA reads Liberty, netlist and SDF"),
    "synth": ("benchwire.synth.stage", "Yosys maps a small design to the library"),
    "verify": ("benchwire.verify.stage", "Liberty against direct ngspice and the kit's tables"),
    "ring": ("benchwire.ring.stage", "ring frequency: ngspice against OpenSTA"),
    "report": ("benchwire.report", "write reports/spine.md"),
}

DEFAULT_CELLS = ("bw_inv_1",)


def repo_root(start: Path | None = None) -> Path:
    """The benchwire checkout holding ``cells/`` (searched upward from ``start``)."""
    here = (start or Path.cwd()).resolve()
    for d in (here, *here.parents):
        if (d / "pyproject.toml").exists() and (d / "cells").is_dir():
            return d
    raise BenchwireError(f"no benchwire checkout (pyproject.toml with cells/) at or above {here}")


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


def ledger_path(root: Path, kit: str) -> Path:
    """Last status and printed summary of every stage (under runs/, not committed)."""
    return Path(root) / "runs" / kit / "ledger.json"


def run_stage(stage: str, kit_name: str, cells: tuple[str, ...], root: Path) -> int:
    """Run one stage by name; record its status and summary lines; return its exit status."""
    module = importlib.import_module(STAGES[stage][0])
    kit = load_kit(kit_name)
    tee = _Tee(sys.stdout)
    status = 1
    try:
        with contextlib.redirect_stdout(tee):
            status = int(module.main(kit=kit, cells=cells, root=root) or 0)
    finally:
        path = ledger_path(root, kit_name)
        ledger = json.loads(path.read_text()) if path.exists() else {}
        ledger[stage] = {"status": status, "cells": list(cells), "lines": tee.buf.getvalue().splitlines()}
        write_atomic(path, json.dumps(ledger, indent=1) + "\n")
    return status


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="benchwire", description=__doc__)
    parser.add_argument("--kit", default="sky130A", help="process kit (default sky130A)")
    parser.add_argument("--cell", action="append", dest="cells", help="cell name (repeatable)")
    parser.add_argument("--root", type=Path, default=None, help="benchwire checkout")
    sub = parser.add_subparsers(dest="stage", required=True)
    for name, (_, intent) in STAGES.items():
        sub.add_parser(name, help=intent)
    sub.add_parser("all", help="main job: every stage in order")
    args = parser.parse_args(argv)
    cells = tuple(args.cells) if args.cells else DEFAULT_CELLS
    try:
        root = repo_root(args.root)
        stages = list(STAGES) if args.stage == "all" else [args.stage]
        for stage in stages:
            print(f"== benchwire {stage}", flush=True)
            status = run_stage(stage, args.kit, cells, root)
            if status:
                print(f"benchwire: stage {stage} failed (status {status})", file=sys.stderr)
                return status
    except BenchwireError as exc:
        print(f"benchwire: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
