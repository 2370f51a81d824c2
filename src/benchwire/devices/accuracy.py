"""Table current against direct ngspice operating points at held-out bias points, per region.

The points are drawn at random (fixed seed) in the digital range, so none lies on a sweep
node; a separate deck (one ``op`` per point, terminal voltages set directly) measures the
kit's drain current there. Errors are relative to the kit's current.

Regions (n-type coordinates, source = the lower of the two channel terminals):

* ``small``: |Vds| < 0.1 V; ``large``: |Vds| >= 0.1 V;
* ``above`` threshold: the channel conductance at Vds = 0 at the source's potential is at
  least 1 % of its on-value (gate at 1.8 V, channel at the bulk); ``sub`` below that.
  Points whose kit current is below 1e-6 of the on-current (leakage) are counted but not
  gated: their relative error says nothing about switching.

Bars (the solver's delay target is 5 %; a stage's delay is the integral of the driving
current, so what bounds it is the spread of the error over the transition, the rms and
95th percentile of the above-threshold regions; the worst point is reported):

* above threshold, |Vds| >= 0.1 V: rms <= 2 %, p95 <= 4 %;
* above threshold, |Vds| < 0.1 V (only the last few per cent of a swing; the window form
  holds M linear in Vds**2 there, so gds at Vds = 0 is a few per cent off): rms <= 5 %,
  p95 <= 8 %;
* subthreshold (currents below about 1 % of the on-current: leakage and the start of a
  slow input ramp): rms <= 5 %, p95 <= 10 %.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import BenchwireError, SpiceError
from ..kit import Kit
from ..spice.runner import render, run_deck
from ..templates import packaged
from .sweep import SETTINGS, DeviceSpec, model_line
from .table import DeviceTable

#: Seed of the held-out points.
SEED = 20261216
#: Digital range of the held-out points (V, n-type coordinates relative to the bulk).
BOX = (-0.1, 1.9)
#: Held-out points: drawn uniformly in the box, and drawn with |Vds| < SMALL_VDS.
N_UNIFORM, N_SMALL = 600, 200
SMALL_VDS = 0.1
#: Above threshold: conductance at the source at least this fraction of the on-value.
THRESHOLD_FRACTION = 0.01
#: Below this fraction of the on-current a point is leakage (counted, not gated).
LEAKAGE_FRACTION = 1e-6
#: Bars per region: (rms, p95) of the relative error.
BARS = {
    "above, |Vds| >= 0.1 V": (0.02, 0.04),
    "above, |Vds| < 0.1 V": (0.05, 0.08),
    "sub, |Vds| >= 0.1 V": (0.05, 0.10),
    "sub, |Vds| < 0.1 V": (0.05, 0.10),
}


def held_out_points(seed: int = SEED, n_uniform: int = N_UNIFORM, n_small: int = N_SMALL,
                    box: tuple[float, float] = BOX) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Random bias points (vg, vs, vd) in V, n-type coordinates; fixed seed, never on a sweep node."""
    rng = np.random.default_rng(seed)
    lo, hi = box
    u = rng.uniform(lo, hi, size=(n_uniform, 3))
    vg, vs = rng.uniform(lo, hi, size=(2, n_small))
    vd = np.clip(vs + rng.uniform(-SMALL_VDS, SMALL_VDS, size=n_small), lo, hi)
    return np.r_[u[:, 0], vg], np.r_[u[:, 1], vs], np.r_[u[:, 2], vd]


def render_points(spec: DeviceSpec, models_line: str, model_desc: str, vg, vs, vd) -> str:
    """The operating-point deck of ``spec`` at the points (n-type coordinates, converted to the kit's)."""
    p = spec.polarity
    lines = []
    for k, (g, s, d) in enumerate(zip(vg, vs, vd)):
        lines += [f"alter vd dc = {p * d:.9f}", f"alter vg dc = {p * g:.9f}", f"alter vs dc = {p * s:.9f}",
                  "op", f"let id_{k} = -i(vd)", f"print id_{k}"]
    return render(packaged("devices", "device_points.sp"), device=spec.device, w_um=f"{spec.w * 1e6:.6g}",
                  l_um=f"{spec.l * 1e6:.6g}", n_points=len(lines) // 6, model_set=model_desc,
                  models=models_line, point_lines="\n".join(lines), **SETTINGS)


def kit_currents(kit: Kit, spec: DeviceSpec, vg, vs, vd) -> np.ndarray:
    """The kit's drain current (A, n-type coordinates) at the points, from the operating-point deck.

    Raises
    ------
    SpiceError
        Naming the deck when a point's current is missing.
    """
    line, desc = model_line(kit, spec)
    res = run_deck(render_points(spec, line, desc, vg, vs, vd), f"points {spec.name}")
    try:
        return spec.polarity * np.array([res.measures[f"id_{k}"] for k in range(len(vg))])
    except KeyError as exc:
        raise SpiceError(f"{res.deck}: no current for point {exc.args[0]}") from None


@dataclass(frozen=True)
class RegionStats:
    """Relative error of the table in one region."""

    region: str
    n: int
    rms: float
    p95: float
    worst: float

    def failures(self, bars: dict[str, tuple[float, float]] = BARS) -> list[str]:
        """What breaks the region's bars (empty when within)."""
        try:
            rms_bar, p95_bar = bars[self.region]
        except KeyError:
            raise BenchwireError(f"region {self.region!r} has no bar (known: {', '.join(bars)})") from None
        out = []
        if self.n == 0:
            return [f"{self.region}: no held-out point"]
        if not self.rms <= rms_bar:
            out.append(f"{self.region}: rms {100 * self.rms:.2f} % > {100 * rms_bar:g} %")
        if not self.p95 <= p95_bar:
            out.append(f"{self.region}: p95 {100 * self.p95:.2f} % > {100 * p95_bar:g} %")
        return out


def regions(table: DeviceTable, vg, vs, vd, kit_id) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Masks of the four gated regions, and the leakage mask (pure)."""
    vg, vs, vd, kit_id = (np.asarray(x, float) for x in (vg, vs, vd, kit_id))
    above = table.g(vg, np.minimum(vs, vd)) >= THRESHOLD_FRACTION * table.g_on
    small = np.abs(vd - vs) < SMALL_VDS
    leak = np.abs(kit_id) < LEAKAGE_FRACTION * table.i_on
    masks = {
        "above, |Vds| >= 0.1 V": above & ~small & ~leak,
        "above, |Vds| < 0.1 V": above & small & ~leak,
        "sub, |Vds| >= 0.1 V": ~above & ~small & ~leak,
        "sub, |Vds| < 0.1 V": ~above & small & ~leak,
    }
    return masks, leak


def region_stats(rel: np.ndarray, masks: dict[str, np.ndarray]) -> list[RegionStats]:
    """rms, 95th percentile and worst |relative error| per region (pure)."""
    out = []
    for name, m in masks.items():
        e = np.abs(rel[m])
        if e.size == 0:
            out.append(RegionStats(name, 0, float("nan"), float("nan"), float("nan")))
            continue
        out.append(RegionStats(name, int(e.size), float(np.sqrt(np.mean(e ** 2))), float(np.percentile(e, 95)),
                               float(e.max())))
    return out


@dataclass(frozen=True)
class Accuracy:
    """Held-out comparison of one table."""

    spec: DeviceSpec
    stats: list[RegionStats]
    leakage_points: int
    worst_point: tuple[float, float, float, float]   # vg, vs, vd (V, n-type), relative error

    def failures(self) -> list[str]:
        return [f"{self.spec.name}: {f}" for s in self.stats for f in s.failures()]


def check_table(kit: Kit, table: DeviceTable) -> Accuracy:
    """Compare ``table`` with direct ngspice at the held-out points."""
    vg, vs, vd = held_out_points()
    kit_id = kit_currents(kit, table.spec, vg, vs, vd)
    if not np.all(np.isfinite(kit_id)):
        raise BenchwireError(f"points {table.spec.name}: non-finite kit current")
    tab_id = table.drain(vg, vs, vd)
    masks, leak = regions(table, vg, vs, vd, kit_id)
    with np.errstate(divide="ignore", invalid="ignore"):
        rel = np.where(leak, 0.0, (tab_id - kit_id) / np.abs(kit_id))
    k = int(np.argmax(np.abs(rel)))
    return Accuracy(table.spec, region_stats(rel, masks), int(leak.sum()),
                    (float(vg[k]), float(vs[k]), float(vd[k]), float(rel[k])))

