"""Stage ``path``: a six-stage chain of mixed cells timed by OpenSTA against ngspice, both input edges."""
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
from ..measure import Edge
from ..ring.stage import liberty_path
from ..run import Run
from .chain import CHAIN, Chain, resolve
from .compare import TOLERANCE, path_error, within
from .predict import sta_path
from .spice import spice_path

#: Input port transition (s), Liberty's 20-80 % measure with slew derate 1.
IN_TRANSITION = 50e-12
#: Capacitor on the output port (F).
OUT_LOAD = 10e-15


@dataclass(frozen=True)
class EdgeComparison:
    """OpenSTA against ngspice for one input edge.

    Attributes
    ----------
    in_edge, out_edge : str
    spice, sta : float
        Path delays (s).
    spice_transition, sta_transition : float
        Output transitions (s), reported only.
    spice_stages, sta_stages : tuple of float
        Delay of each stage (s), reported only.
    """

    in_edge: str
    out_edge: str
    spice: float
    sta: float
    spice_transition: float
    sta_transition: float
    spice_stages: tuple[float, ...] = ()
    sta_stages: tuple[float, ...] = ()

    @property
    def error(self) -> float:
        """(STA - ngspice) / ngspice."""
        return path_error(self.sta, self.spice)

    @property
    def ok(self) -> bool:
        return within(self.sta, self.spice)


def edge_failures(edges: list[EdgeComparison]) -> list[str]:
    """The input edges whose path delay is out of tolerance, each as ``input <edge> <error> %`` (pure)."""
    return [f"input {c.in_edge} {100 * c.error:+.2f} %" for c in edges if not c.ok]


def extracted_netlists(kit: Kit, root: Path, chain: Chain = CHAIN) -> dict[str, Path]:
    """Cell name -> extracted netlist (``<cell>.rc.spice``) of every cell of the chain.

    Raises
    ------
    BenchwireError
        Naming the file when one is missing or differs from its schematic or a fresh extraction of
        its layout (:func:`benchwire.lvs.rccheck.require_rc_matches`).
    """
    out = {}
    for name in chain.cells:
        path = get_cell(name).netlist(root, "rc", kit.name)
        if not path.is_file():
            raise BenchwireError(f"{path}: extracted netlist missing (run the extract stage)")
        require_rc_matches(kit, get_cell(name), root, path)  # the schematic's circuit, the layout's parasitics
        out[name] = path
    return out


def compare(kit: Kit, root: Path, liberty: Path, workdir: Path, chain: Chain = CHAIN,
            netlists: dict[str, Path] | None = None) -> list[EdgeComparison]:
    """Time the chain with ngspice (extracted netlists) and OpenSTA (``liberty``); rise then fall input."""
    netlists = netlists or extracted_netlists(kit, root, chain)
    sp = spice_path(kit, netlists, IN_TRANSITION, OUT_LOAD, chain)
    st = sta_path(liberty, workdir, IN_TRANSITION, OUT_LOAD, chain)
    out = []
    for e in (Edge.RISE, Edge.FALL):
        s, t = sp.edges[e], st[e]
        if s.out_edge is not t.out_edge:
            raise BenchwireError(f"path {chain.top}: input {e.value} gives output {s.out_edge.value} in ngspice "
                                 f"({sp.deck}) but {t.out_edge.value} in OpenSTA")
        out.append(EdgeComparison(e.value, s.out_edge.value, s.delay, t.delay, s.out_transition, t.out_transition,
                                  s.stage_delays, t.stage_delays))
    return out


def chain_record(chain: Chain = CHAIN) -> list[dict]:
    """The chain as stated in the report: instance, cell, path pins, ties, fanout loads (count of load-cell pins)."""
    return [
        {"inst": r.inst, "cell": r.cell.name, "in_pin": r.in_pin, "out_pin": r.out_pin,
         "ties": dict(r.ties), "fanout": s.fanout}
        for r, s in zip(resolve(chain), chain.stages)
    ]


def main(run: Run) -> int:
    """Compare the chain's delay for both input edges, write ``reports/path.json``; 1 when one is out.

    When a chain cell, or the arc the chain takes through it, is not in the library (the liberty
    stage left it out), the path is not timed: one line per such cell naming it and why, verdict
    ``n/a``, the report kept as it was.
    """
    kit, root = run.kit, run.root
    liberty = liberty_path(root)
    if not liberty.is_file():
        raise BenchwireError(f"{liberty}: Liberty missing (run the liberty stage)")
    netlists = extracted_netlists(kit, root)
    wanted: dict[str, list[tuple[str, str]]] = {CHAIN.load_cell: []}
    for r in resolve(CHAIN):
        wanted.setdefault(r.cell.name, []).append((r.in_pin, r.out_pin))
    missing = absent(root, liberty, wanted)
    if missing:
        for cell, why in missing.items():
            print(f"path: {CHAIN.top} not timed: chain cell {cell} {why}")
        run.outcome("n/a", f"not timed: {'; '.join(f'{c} {w}' for c, w in missing.items())}; "
                           f"{run.show(root / 'reports' / 'path.json')} kept from its last run",
                    f"|OpenSTA / ngspice - 1| <= {100 * TOLERANCE:.0f} % per input edge")
        return 0
    print(f"path: {CHAIN.top}: ngspice and OpenSTA...", file=sys.stderr, flush=True)
    edges = compare(kit, root, liberty, run.work("path"), CHAIN, netlists)
    out = {
        "provenance": run.stamp.to_dict(),
        "liberty": str(liberty.relative_to(root)),
        "tolerance": TOLERANCE,
        "chain": chain_record(),
        "load_cell": CHAIN.load_cell,
        "input_transition_s": IN_TRANSITION,
        "output_load_f": OUT_LOAD,
        "netlists": {n: str(p.relative_to(root)) if p.is_relative_to(root) else str(p) for n, p in netlists.items()},
        "edges": [
            {"input_edge": c.in_edge, "output_edge": c.out_edge, "delay_ngspice_s": c.spice, "delay_sta_s": c.sta,
             "error": c.error, "pass": c.ok, "transition_ngspice_s": c.spice_transition,
             "transition_sta_s": c.sta_transition, "stage_delays_ngspice_s": list(c.spice_stages),
             "stage_delays_sta_s": list(c.sta_stages)}
            for c in edges
        ],
    }
    report = run.publish(root / "reports" / "path.json", json.dumps(out, indent=2) + "\n")
    for c in edges:
        print(f"path {CHAIN.top} input {c.in_edge} (output {c.out_edge}): ngspice {c.spice * 1e12:.2f} ps, "
              f"OpenSTA {c.sta * 1e12:.2f} ps, error {100 * c.error:+.2f} % "
              f"({'ok' if c.ok else 'FAIL'}, tolerance {100 * TOLERANCE:.0f} %)")
    bad = len(edge_failures(edges))
    print(f"path: wrote {run.show(report)}")
    run.outcome("fail" if bad else "pass",
                "; ".join(f"input {c.in_edge} {100 * c.error:+.2f} %" for c in edges),
                f"|OpenSTA / ngspice - 1| <= {100 * TOLERANCE:.0f} % per input edge")
    return 1 if bad else 0
