"""Stage ``ring``: ngspice ring frequency against the OpenSTA prediction."""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells import get_cell
from ..errors import BenchwireError
from ..kit import Kit
from ..liberty.contents import absent
from ..lvs.rccheck import require_rc_matches
from ..run import Run
from .predict import sta_ring
from .spice import spice_ring

#: Library file name of the tt corner.
LIBERTY_NAME = "benchwire_sky130A_tt_025C_1v80.lib"
#: Allowed |f_sta / f_spice - 1| (the specification: OpenSTA ring prediction within 10 %).
TOLERANCE = 0.10
#: Ring lengths compared now.
STAGES = (5,)


def liberty_path(root: Path) -> Path:
    """``<root>/liberty/benchwire_sky130A_tt_025C_1v80.lib``."""
    return Path(root) / "liberty" / LIBERTY_NAME


@dataclass(frozen=True)
class RingComparison:
    """ngspice against OpenSTA for one ring.

    Attributes
    ----------
    cell : str
    stages : int
    f_spice, f_sta : float
        Frequencies (Hz).
    netlist : str
        Cell netlist simulated.
    sta : dict
        OpenSTA stage figures (s).
    """

    cell: str
    stages: int
    f_spice: float
    f_sta: float
    netlist: str
    sta: dict

    @property
    def ratio(self) -> float:
        """f_sta / f_spice."""
        return self.f_sta / self.f_spice

    @property
    def error(self) -> float:
        """Relative error of the prediction, f_sta / f_spice - 1."""
        return self.ratio - 1.0

    @property
    def ok(self) -> bool:
        return abs(self.error) <= TOLERANCE


# The ring stage's figure: the ring whose prediction is farthest off, either way.
def worst_ring(rings: list[RingComparison]) -> RingComparison:
    """The ring of largest |f_sta / f_spice - 1| (pure; the first of equals).

    Parameters
    ----------
    rings : list of RingComparison
        At least one.
    """
    return max(rings, key=lambda r: abs(r.error))


def ring_failures(rings: list[RingComparison]) -> list[str]:
    """The rings out of tolerance, each as ``<cell> x<stages> <error> %`` (pure)."""
    return [f"{r.cell} x{r.stages} {100 * r.error:+.2f} %" for r in rings if not r.ok]


def compare(kit: Kit, cell_name: str, root: Path, liberty: Path, stages: int, workdir: Path) -> RingComparison:
    """Run ngspice on the cell's extracted netlist and OpenSTA on ``liberty``; compare.

    Raises
    ------
    BenchwireError
        Naming the file when the extracted netlist is missing or differs from its schematic or a
        fresh extraction of its layout (:func:`benchwire.lvs.rccheck.require_rc_matches`), or on any
        tool failure.
    """
    cell = get_cell(cell_name)
    netlist = cell.netlist(root, "rc", kit.name)
    if not netlist.is_file():
        raise BenchwireError(f"{netlist}: extracted netlist missing (run the extract stage)")
    require_rc_matches(kit, cell, root, netlist)  # the schematic's circuit and the layout's parasitics
    sp = spice_ring(kit, cell, netlist, stages)
    st = sta_ring(liberty, cell, Path(workdir) / f"{cell.name}_x{stages}", stages)
    return RingComparison(
        cell=cell.name,
        stages=stages,
        f_spice=sp.frequency,
        f_sta=st.frequency,
        netlist=str(netlist.relative_to(root)) if netlist.is_relative_to(root) else str(netlist),
        sta={
            "t_rise_s": st.t_rise,
            "t_fall_s": st.t_fall,
            "slew_rise_s": st.slew_rise,
            "slew_fall_s": st.slew_fall,
            "iterations": st.iterations,
        },
    )


def ring_record(r: RingComparison, stamp: dict) -> dict:
    """One ring of reports/ring.json, with the stamp of the run that measured it."""
    return {"cell": r.cell, "stages": r.stages, "netlist": r.netlist, "f_ngspice_hz": r.f_spice,
            "f_sta_hz": r.f_sta, "ratio": r.ratio, "error": r.error, "pass": r.ok, "sta": r.sta,
            "run": stamp}


def merge_rings(old: list[dict], new: list[dict]) -> list[dict]:
    """Rings of ``new`` and those of ``old`` it does not replace, in library order and then by length."""
    from ..cells import CELLS

    keys = {(r["cell"], r["stages"]) for r in new}
    rings = [r for r in old if (r.get("cell"), r.get("stages")) not in keys] + list(new)
    order = {c: k for k, c in enumerate(CELLS)}
    return sorted(rings, key=lambda r: (order.get(r["cell"], len(order)), r["cell"], r["stages"]))


def _old_rings(path: Path) -> list[dict]:
    """Rings of an existing reports/ring.json (none when there is no file)."""
    from ..fsutil import read_text

    if not path.exists():
        return []
    try:
        rings = json.loads(read_text(path, "ring report"))["rings"]
        if not all(isinstance(r, dict) and {"cell", "stages"} <= set(r) for r in rings):
            raise TypeError
        return rings
    except (ValueError, KeyError, TypeError):
        raise BenchwireError(f"{path}: not a ring report (JSON with a rings list); move it away to start anew") \
            from None


def main(run: Run) -> int:
    """Compare the rings of the named inverters and merge them into ``reports/ring.json`` (the rings of
    other cells are kept); non-zero when one is out of tolerance.

    An inverter that is not in the library (the liberty stage left it out) is skipped with one line
    naming it and why, and its old ring leaves the report: a ring states the library as written.
    """
    kit, root, cells = run.kit, run.root, run.cells
    liberty = liberty_path(root)
    if not liberty.is_file():
        raise BenchwireError(f"{liberty}: Liberty missing (run the liberty stage)")
    path = root / "reports" / "ring.json"
    old = _old_rings(path)
    rings = []
    inverters = {n: get_cell(n) for n in cells if get_cell(n).is_inverter}
    missing = absent(root, liberty, {n: [a.key for a in c.arcs] for n, c in inverters.items()})
    for name in cells:
        cell = get_cell(name)
        if not cell.is_inverter:
            print(f"ring: {name} is not a one-input inverting cell; not a ring stage here")
            continue
        if name in missing:
            print(f"ring: {name} skipped: {missing[name]}; its ring is not timed"
                  + (" and its old ring leaves reports/ring.json" if any(r["cell"] == name for r in old) else ""))
            continue
        for n in STAGES:
            print(f"ring: {name} x{n}: ngspice and OpenSTA...", file=sys.stderr, flush=True)
            rings.append(compare(kit, name, root, liberty, n, run.work("ring")))
    bar = f"|f_OpenSTA / f_ngspice - 1| <= {100 * TOLERANCE:.0f} %"
    skipped = f"; skipped (not in the library): {', '.join(missing)}" if missing else ""
    stale = [r for r in old if r["cell"] in missing]
    if not rings and not stale:
        why = "not in the library" if missing else "not one-input inverting cells"
        print(f"ring: n/a: no ring of {', '.join(cells)} ({why}); {run.show(path)} kept")
        run.outcome("n/a", f"no ring of {', '.join(cells)} ({why}){skipped}", bar)
        return 0
    out = {
        "provenance": run.stamp.to_dict(),
        "liberty": str(liberty.relative_to(root)),
        "tolerance": TOLERANCE,
        "rings": merge_rings([r for r in old if r["cell"] not in missing],
                             [ring_record(r, run.stamp.to_dict()) for r in rings]),
    }
    report = run.publish(path, json.dumps(out, indent=2) + "\n")
    if not rings:
        print(f"ring: wrote {run.show(report)} without the rings of {', '.join(missing)}")
        run.outcome("n/a", f"no ring timed{skipped}", bar)
        return 0
    for r in rings:
        print(
            f"ring {r.cell} x{r.stages}: ngspice {r.f_spice / 1e9:.4f} GHz, OpenSTA {r.f_sta / 1e9:.4f} GHz, "
            f"error {100 * r.error:+.2f} % ({'ok' if r.ok else 'FAIL'}, tolerance {100 * TOLERANCE:.0f} %)"
        )
    bad = len(ring_failures(rings))
    print(f"ring: wrote {run.show(report)}")
    worst = worst_ring(rings)
    run.outcome("fail" if bad else "pass",
                f"{len(rings)} ring(s), worst {100 * worst.error:+.2f} % ({worst.cell} x{worst.stages})"
                + (f"; {bad} out of tolerance" if bad else "") + skipped, bar)
    return 1 if bad else 0
