"""Cost of characterising cells on an empty ngspice cache: decks, ngspice CPU, wall time, pool use.

Not a test: it prints figures and never asserts a time. For each cell named on
the command line (default bw_inv_1) it points ``BENCHWIRE_CACHE`` at a fresh
temporary folder, runs :func:`benchwire.characterize.flow.characterize_cell`
on the committed extracted netlist, and prints

    <cell>: decks N, ngspice CPU C s, wall W s, workers J, wall/(CPU/workers) R

The ngspice CPU time is the sum over the cache entries the run made of each
ngspice process's user + system time (``SpiceResult.cpu_s``); an entry without
it is counted as unknown, and the CPU figures then read ``unknown``. A ratio
near 1 means the pool kept its workers busy on ngspice; above 1 is time spent
outside ngspice (Python, waiting, an idle tail).

``--save DIR`` keeps each cell's tables as ``DIR/<cell>.json``; ``--compare DIR``
prints, per table and for the pin capacitances, the largest absolute and
relative difference of this run from the result saved there (how a change of
deck or model subset moves the values). ``--halve-steps`` halves ``tstep`` and
``tmax`` of every arc deck: its differences from a plain run are the noise floor
of the tables, the bar a cheaper deck has to stay within.

Example::

    python3 benchmarks/characterize_cost.py bw_inv_1 --jobs 3 --save /tmp/before
    python3 benchmarks/characterize_cost.py bw_inv_1 --jobs 3 --halve-steps --compare /tmp/before
    python3 benchmarks/characterize_cost.py bw_inv_1 --jobs 3 --compare /tmp/before
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Cost:
    """Cost of one cell's characterisation.

    Attributes
    ----------
    decks : int
        ngspice runs made (cache entries written; the cache started empty).
    cpu_s : float or None
        Summed ngspice CPU time (s); None when any entry did not record it.
    unknown : int
        Entries without a recorded CPU time.
    wall_s : float
        Wall time of the characterisation (s).
    workers : int
        Pool size asked for.
    """

    decks: int
    cpu_s: float | None
    unknown: int
    wall_s: float
    workers: int

    @property
    def ratio(self) -> float | None:
        """wall / (CPU / workers): 1 when every worker ran ngspice all the time."""
        if self.cpu_s is None or self.cpu_s <= 0.0:
            return None
        return self.wall_s / (self.cpu_s / self.workers)

    def line(self, cell: str) -> str:
        cpu = "unknown" if self.cpu_s is None else f"{self.cpu_s:.1f} s"
        ratio = "unknown" if self.ratio is None else f"{self.ratio:.2f}"
        extra = f" ({self.unknown} decks without CPU time)" if self.unknown else ""
        return (f"{cell}: decks {self.decks}, ngspice CPU {cpu}, wall {self.wall_s:.1f} s, "
                f"workers {self.workers}, wall/(CPU/workers) {ratio}{extra}")


def cache_cpu(cache: Path) -> tuple[int, float | None, int]:
    """(entries, summed CPU time in s or None, entries without one) of an ngspice cache folder.

    Every entry is read through the runner's own checks, so a damaged one is an error here.
    """
    from benchwire.spice.runner import load_entry

    decks, total, unknown = 0, 0.0, 0
    for record in sorted((cache / "ngspice").glob("*/*/result.json")):
        folder = record.parent
        res = load_entry(folder, folder.name, folder.name)
        if res is None:
            raise RuntimeError(f"{record}: cache entry vanished while being read")
        decks += 1
        if res.cpu_s is None:
            unknown += 1
        else:
            total += res.cpu_s
    return decks, (None if unknown else total), unknown


def measure(kit, cell_name: str, root: Path, workers: int, keep_cache: bool):
    """Characterise ``cell_name`` on an empty cache; returns (CellResult, Cost)."""
    from benchwire.cells import get_cell
    from benchwire.characterize.flow import characterize_cell

    cell = get_cell(cell_name)
    cache = Path(tempfile.mkdtemp(prefix=f"benchwire-cost-{cell_name}-"))
    old = os.environ.get("BENCHWIRE_CACHE")
    os.environ["BENCHWIRE_CACHE"] = str(cache)
    try:
        start = time.monotonic()
        res = characterize_cell(kit, cell, root, workers=workers)
        wall = time.monotonic() - start
        decks, cpu, unknown = cache_cpu(cache)
    finally:
        if old is None:
            os.environ.pop("BENCHWIRE_CACHE", None)
        else:
            os.environ["BENCHWIRE_CACHE"] = old
        if keep_cache:
            print(f"{cell_name}: cache kept at {cache}", file=sys.stderr)
        else:
            shutil.rmtree(cache, ignore_errors=True)
    return res, Cost(decks, cpu, unknown, wall, workers)


def differences(new, ref) -> list[str]:
    """Lines of the largest |new - ref| per table (ps, %) and per pin capacitance (fF, %)."""
    from benchwire.characterize.result import TABLE_NAMES

    lines = []
    worst_abs, worst_rel, points = 0.0, 0.0, 0
    for arc in new.arcs:
        old = ref.arc(arc.arc.related_pin, arc.arc.pin)
        for idx in ("index_1", "index_2"):
            if not np.array_equal(arc.tables[idx], old.tables[idx]):
                raise ValueError(f"arc {arc.arc.related_pin}->{arc.arc.pin}: {idx} differs from the reference")
        for name in TABLE_NAMES:
            a, b = np.asarray(arc.tables[name]), np.asarray(old.tables[name])
            diff = np.abs(a - b)
            rel = diff / np.abs(b)
            k = int(np.argmax(diff))
            worst_abs, worst_rel = max(worst_abs, float(diff.max())), max(worst_rel, float(rel.max()))
            points += a.size
            lines.append(f"  {arc.arc.related_pin}->{arc.arc.pin} {name:16s} max |diff| "
                         f"{diff.max() * 1e12:9.3g} ps (value {b.flat[k] * 1e12:.1f} ps), "
                         f"max rel {rel.max() * 100:9.3g} %")
    lines.append(f"  all {points} table values: max |diff| {worst_abs * 1e12:.3g} ps, max rel {worst_rel * 100:.3g} %")
    for pin, caps in new.pin_caps.items():
        for key, val in caps.items():
            was = ref.pin_caps[pin][key]
            lines.append(f"  pin {pin} {key:17s} {val * 1e15:.5f} fF vs {was * 1e15:.5f} fF: "
                         f"|diff| {abs(val - was) * 1e15:.3g} fF, rel {abs(val - was) / abs(was) * 100:.3g} %")
    return lines


def halve_steps() -> None:
    """Halve ``tstep`` and ``tmax`` of every arc deck rendered from now on (in this process and
    the pool workers it forks)."""
    from benchwire.characterize import tasks

    window = tasks.ramp_window

    def halved(task):
        t_end, tstop, tstep, tmax = window(task)
        return t_end, tstop, tstep / 2.0, tmax / 2.0

    tasks.ramp_window = halved


def main(argv: list[str] | None = None) -> int:
    from benchwire.characterize.result import CellResult
    from benchwire.kit import load_kit
    from benchwire.pool import default_workers

    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", default=["bw_inv_1"], help="cells to characterise (default bw_inv_1)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="pool workers (default $BENCHWIRE_JOBS, else the CPUs this process may use)")
    ap.add_argument("--kit", default="sky130A")
    ap.add_argument("--root", type=Path, default=ROOT, help="checkout holding cells/ (default: this one)")
    ap.add_argument("--save", type=Path, help="write each cell's result to DIR/<cell>.json")
    ap.add_argument("--compare", type=Path, help="print differences from DIR/<cell>.json")
    ap.add_argument("--keep-cache", action="store_true", help="keep (and name) the temporary cache")
    ap.add_argument("--report", type=Path,
                    help="also write the figures as a markdown table to this file (e.g. reports/cost.md)")
    ap.add_argument("--halve-steps", action="store_true",
                    help="halve tstep and tmax of every arc deck (noise floor, with --compare)")
    args = ap.parse_args(argv)
    if args.halve_steps:
        halve_steps()
    workers = args.jobs if args.jobs is not None else default_workers()
    if workers < 1:
        ap.error("--jobs needs at least one worker")
    kit = load_kit(args.kit)
    rows = []
    for name in args.cells:
        ref = CellResult.load(args.compare / f"{name}.json") if args.compare else None
        res, cost = measure(kit, name, args.root, workers, args.keep_cache)
        print(cost.line(name), flush=True)
        rows.append((name, cost))
        if args.save:
            res.save(args.save / f"{name}.json")
        if ref is not None:
            print(f"{name}: differences from {args.compare / (name + '.json')}")
            try:
                print("\n".join(differences(res, ref)), flush=True)
            except (KeyError, ValueError) as exc:
                print(f"characterize_cost: {name}: cannot compare with {args.compare}: {exc}", file=sys.stderr)
                return 2
    if args.report:
        from benchwire.fsutil import write_atomic

        write_atomic(args.report, report_table(rows, len(os.sched_getaffinity(0))))
        print(f"characterize_cost: wrote {args.report}")
    return 0


def report_table(rows: list[tuple[str, Cost]], cpus: int) -> str:
    """Markdown table of the figures, with the total (short report for reports/cost.md)."""
    lines = [f"Characterisation of each cell on an empty ngspice cache (`benchmarks/characterize_cost.py`, "
             f"{rows[0][1].workers if rows else 0} workers on {cpus} CPUs, each cell on its own).", "",
             "| cell | ngspice decks | ngspice CPU (s) | wall (s) | workers | wall / (CPU / workers) |",
             "|---|---|---|---|---|---|"]
    for name, c in rows:
        cpu = "unknown" if c.cpu_s is None else f"{c.cpu_s:.1f}"
        ratio = "unknown" if c.ratio is None else f"{c.ratio:.2f}"
        lines.append(f"| {name} | {c.decks} | {cpu} | {c.wall_s:.1f} | {c.workers} | {ratio} |")
    known = [c.cpu_s for _, c in rows if c.cpu_s is not None]
    total_cpu = f"{sum(known):.1f}" if len(known) == len(rows) else "unknown"
    lines.append(f"| all | {sum(c.decks for _, c in rows)} | {total_cpu} | {sum(c.wall_s for _, c in rows):.1f} | | |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
