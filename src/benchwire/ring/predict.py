"""OpenSTA ring prediction: stage delays of the opened ring with self-consistent slews.

The ring is timed opened (OpenSTA cannot time a closed loop, see
:mod:`benchwire.sta.netlist`): stage ``i`` drives stage ``i+1``'s input pin, the
last stage drives one load instance of the cell, so each stage's load is the
cell's input pin capacitance from the Liberty. The input transition at the
opening is set to the slew the last stage produces, and the run repeated until
both edges agree within ``rtol`` (at most ``max_iter`` runs). Then

    T = sum of the N stage delays of a rising traversal + those of a falling one
      = N (t_rise + t_fall),   f_sta = 1 / T,

with ``t_rise`` and ``t_fall`` the mean stage delays for a rising and a falling output.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell
from ..errors import CheckError, ToolError
from ..fsutil import write_atomic
from ..sta.netlist import ring_open_verilog
from ..sta.reports import NS, PathReport, parse_paths
from ..sta.runner import render, run_sta, tcl_path, template_text

#: First guess of the input transition at the opening (s); the iteration replaces it.
FIRST_SLEW = 50e-12


@dataclass(frozen=True)
class StaRing:
    """OpenSTA prediction of an N-stage ring.

    Attributes
    ----------
    stages : int
        N.
    t_rise, t_fall : float
        Mean stage delay for a rising and a falling output (s).
    slew_rise, slew_fall : float
        Converged transition times at the opening (s).
    iterations : int
        OpenSTA runs made.
    """

    stages: int
    t_rise: float
    t_fall: float
    slew_rise: float
    slew_fall: float
    iterations: int

    @property
    def t_stage(self) -> float:
        """Mean stage delay (s)."""
        return 0.5 * (self.t_rise + self.t_fall)

    @property
    def period(self) -> float:
        """Predicted period N (t_rise + t_fall) (s)."""
        return self.stages * (self.t_rise + self.t_fall)

    @property
    def frequency(self) -> float:
        """Predicted frequency 1 / (2 N t_stage) (Hz)."""
        return 1.0 / self.period


def stage_delays(path: PathReport, stages: int, out_pin: str) -> list[tuple[str, float]]:
    """(output edge, delay in s) of the cell stages ``x0 .. x<N-1>`` along a path."""
    out = []
    for i in range(stages):
        p = path.point(f"x{i}/{out_pin}")
        out.append((p.edge, p.delay))
    return out


def sta_ring(
    liberty: Path,
    cell: Cell,
    workdir: Path,
    stages: int = 5,
    *,
    rtol: float = 1e-3,
    max_iter: int = 12,
) -> StaRing:
    """Predict the ring's stage delays and frequency with OpenSTA.

    Parameters
    ----------
    liberty : Path
        Liberty file holding ``cell``.
    cell : Cell
        One-input inverting cell.
    workdir : Path
        Run folder for the netlist, scripts and logs.
    stages : int
        Odd number of stages N.
    rtol : float
        Relative change of both opening slews below which they count as converged.
    max_iter : int
        Bound on OpenSTA runs.

    Raises
    ------
    ToolError
        When OpenSTA fails or warns, or the report lacks a stage.
    CheckError
        When the slews do not converge in ``max_iter`` runs.
    """
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise ToolError(f"{liberty}: Liberty file missing")
    a, y = cell.inputs[0].name, cell.outputs[0].name
    workdir = Path(workdir)
    top = f"ring{stages}_open"
    verilog = write_atomic(workdir / f"{top}.v", ring_open_verilog(cell.name, stages, top, a, y))
    rise, fall = FIRST_SLEW, FIRST_SLEW
    template = template_text("ring_path.tcl")
    for k in range(1, max_iter + 1):
        script = render(
            template,
            "ring_path.tcl",
            liberty=tcl_path(liberty),
            verilog=tcl_path(verilog.resolve()),
            top=top,
            rise_slew_ns=f"{rise / NS:.9f}",
            fall_slew_ns=f"{fall / NS:.9f}",
            digits=6,
        )
        res = run_sta(script, workdir, name="ring_path")
        paths = parse_paths(res.stdout, source=str(res.script))
        if len(paths) != 2:
            raise ToolError(f"{res.script}: expected 2 paths (rise and fall from ring_in), got {len(paths)}")
        ends = {p.point("ring_out").edge: p.point("ring_out").slew for p in paths}
        if set(ends) != {"rise", "fall"} or None in ends.values():
            raise ToolError(f"{res.script}: ring_out slews of both edges missing")
        new_rise, new_fall = ends["rise"], ends["fall"]
        done = abs(new_rise - rise) <= rtol * new_rise and abs(new_fall - fall) <= rtol * new_fall
        rise, fall = new_rise, new_fall
        if done:
            delays = [d for p in paths for d in stage_delays(p, stages, y)]
            r = [d for e, d in delays if e == "rise"]
            f = [d for e, d in delays if e == "fall"]
            if len(r) != stages or len(f) != stages:
                raise ToolError(f"{res.script}: {len(r)} rising and {len(f)} falling stages, expected {stages} each")
            return StaRing(
                stages=stages,
                t_rise=sum(r) / stages,
                t_fall=sum(f) / stages,
                slew_rise=rise,
                slew_fall=fall,
                iterations=k,
            )
    raise CheckError(f"{liberty}: ring slews did not converge within {max_iter} OpenSTA runs (rtol {rtol})")
