"""Table current against direct ngspice operating points over the whole box and the cells' states.

Every point counts. The points are drawn at random (fixed seed), so none lies on a sweep
node: uniform in the digital range, with small |Vds|, and in the states the cells put a
transistor in (a stack's upper device, a pass gate between the rails, a released driver at
either rail). A separate deck (one ``op`` per point, terminal voltages set directly, the
kit header's temperature) measures the kit's drain current there.

Regions (n-type coordinates, I_on the channel current at vg = vd = 1.8 V, vs = 0), a
partition of the points:

* ``above, |Vds| >= 0.1 V`` and ``above, |Vds| < 0.1 V``: above threshold, the channel
  conductance at Vds = 0 at the source's potential at least 1 % of its on-value;
* ``weak inversion``: below threshold, kit current at least 1e-8 I_on (measured: no point
  below threshold carries 1e-2 I_on or more, so this is the 1e-8 to 1e-2 I_on band);
* ``off``: below threshold, kit current under 1e-8 I_on (the sweep's floor, some 1e-18 A,
  lies far below: these points are judged in absolute terms only).

Bars (the solver's delay target is 5 %; a stage's delay is the integral of the driving
current over the swing, so the rms and the 95th percentile bound it above threshold; the
worst point is reported, and bounded in absolute terms everywhere):

* every point: |error| at most 5 % of I_on; every point whose kit current is below 1e-3 I_on:
  |error| at most 1e-3 I_on (an off device must look off);
* above threshold, |Vds| >= 0.1 V: rms <= 2 %, p95 <= 4 % (relative);
* above threshold, |Vds| < 0.1 V (the last few per cent of a swing; the window form holds M
  linear in Vds**2 there): rms <= 5 %, p95 <= 8 %;
* weak inversion: rms <= 5 %, worst <= 25 % (relative);
* off: |error| at most 1e-8 I_on (the table stays below the weak-inversion edge).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import BenchwireError, SpiceError
from ..kit import Kit
from ..spice.runner import render, run_deck
from ..templates import packaged
from .sweep import SETTINGS, DeviceSpec, device_temperature, model_line

#: Seed of the held-out points.
SEED = 20261216
#: Digital range of the held-out points (V, n-type coordinates relative to the bulk).
BOX = (-0.1, 1.9)
#: Rails (V, n-type coordinates): the bulk's and the other.
RAILS = (0.0, 1.8)
#: Held-out points: drawn uniformly in the box, and drawn with |Vds| < SMALL_VDS.
N_UNIFORM, N_SMALL = 600, 200
SMALL_VDS = 0.1
#: Points of each cell state.
N_STACK, N_PASS, N_DRIVER = 300, 300, 300
#: Overshoot (V) of a rail-held terminal or an off gate in the state sets.
OVERSHOOT = 0.1
#: The point sets, in order.
SETS = ("uniform", "small |Vds|", "stack upper device", "pass gate", "released driver")
#: Above threshold: conductance at the source at least this fraction of the on-value.
THRESHOLD_FRACTION = 0.01
#: Lower edge of weak inversion (fraction of I_on).
WEAK_EDGE = 1e-8
#: Absolute bars (fractions of I_on): every point; points whose kit current is below
#: OFF_CURRENT; the off region.
ALL_ABS, OFF_CURRENT, OFF_ABS, DEEP_ABS = 0.05, 1e-3, 1e-3, 1e-8

REGIONS = ("above, |Vds| >= 0.1 V", "above, |Vds| < 0.1 V", "weak inversion", "off")


@dataclass(frozen=True)
class Bar:
    """One gate: ``metric`` of ``scope``'s error at most ``limit``.

    Attributes
    ----------
    scope : str
        One of :data:`SCOPES`; it fixes the error's kind (:data:`KIND`): relative
        (|table - kit| / |kit|) or absolute (|table - kit| / I_on).
    metric : str
        ``rms``, ``p95`` or ``worst``.
    limit : float
        Dimensionless (a fraction).
    """

    scope: str
    metric: str
    limit: float


ALL_SCOPE = "every point"
OFF_SCOPE = "kit current < 1e-3 I_on"
SCOPES = (ALL_SCOPE, OFF_SCOPE) + REGIONS
#: Kind of error each scope is judged by: relative to the kit's current, or absolute (over I_on).
KIND = {ALL_SCOPE: "abs", OFF_SCOPE: "abs", REGIONS[0]: "rel", REGIONS[1]: "rel", REGIONS[2]: "rel",
        REGIONS[3]: "abs"}
BARS = (
    Bar(ALL_SCOPE, "worst", ALL_ABS),
    Bar(OFF_SCOPE, "worst", OFF_ABS),
    Bar(REGIONS[0], "rms", 0.02), Bar(REGIONS[0], "p95", 0.04),
    Bar(REGIONS[1], "rms", 0.05), Bar(REGIONS[1], "p95", 0.08),
    Bar(REGIONS[2], "rms", 0.05), Bar(REGIONS[2], "worst", 0.25),
    Bar(REGIONS[3], "worst", DEEP_ABS),
)


@dataclass(frozen=True)
class Points:
    """Bias points in n-type coordinates (V) and the index of the set each belongs to."""

    vg: np.ndarray
    vs: np.ndarray
    vd: np.ndarray
    set_index: np.ndarray

    def __len__(self) -> int:
        return int(self.vg.size)


def held_out_points(seed: int = SEED, n_uniform: int = N_UNIFORM, n_small: int = N_SMALL,
                    box: tuple[float, float] = BOX) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Random bias points (vg, vs, vd) in V, n-type coordinates; fixed seed, never on a sweep node."""
    rng = np.random.default_rng(seed)
    lo, hi = box
    u = rng.uniform(lo, hi, size=(n_uniform, 3))
    vg, vs = rng.uniform(lo, hi, size=(2, n_small))
    vd = np.clip(vs + rng.uniform(-SMALL_VDS, SMALL_VDS, size=n_small), lo, hi)
    return np.r_[u[:, 0], vg], np.r_[u[:, 1], vs], np.r_[u[:, 2], vd]


def state_points(seed: int = SEED + 1, n_stack: int = N_STACK, n_pass: int = N_PASS,
                 n_driver: int = N_DRIVER) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Points of the states the cells put a device in (n-type coordinates, V) and their set index (2, 3, 4).

    * stack upper device: vg 0..1.8, vs 0..1.2, vd from vs to the top of the box;
    * pass gate: both diffusions between the rails, the gate on (1.8 +- 0.1 V), off
      (0 +- 0.1 V) or between (a third each);
    * released driver: gate off (0 +- 0.1 V), one diffusion at a rail (+- 0.1 V; the bulk's
      rail for half the points, the other for the rest), the other anywhere in the box; drain
      and source swapped for every second point.
    """
    rng = np.random.default_rng(seed)
    lo, hi = BOX
    r0, r1 = RAILS
    sg = rng.uniform(r0, r1, n_stack)
    ss = rng.uniform(r0, 1.2, n_stack)
    sd = rng.uniform(ss, hi)
    mode = np.arange(n_pass) % 3
    pg = np.where(mode == 0, rng.uniform(r1 - OVERSHOOT, r1 + OVERSHOOT, n_pass),
                  np.where(mode == 1, rng.uniform(r0 - OVERSHOOT, r0 + OVERSHOOT, n_pass), rng.uniform(r0, r1, n_pass)))
    ps, pd = rng.uniform(r0, r1, size=(2, n_pass))
    dg = rng.uniform(r0 - OVERSHOOT, r0 + OVERSHOOT, n_driver)
    rail = np.where(np.arange(n_driver) % 4 < 2, r0, r1)
    held = np.clip(rail + rng.uniform(-OVERSHOOT, OVERSHOOT, n_driver), lo, hi)
    free = rng.uniform(lo, hi, n_driver)
    swap = np.arange(n_driver) % 2 == 1
    ds, dd = np.where(swap, free, held), np.where(swap, held, free)
    idx = np.r_[np.full(n_stack, 2), np.full(n_pass, 3), np.full(n_driver, 4)]
    return np.r_[sg, pg, dg], np.r_[ss, ps, ds], np.r_[sd, pd, dd], idx


def box_points() -> Points:
    """Every held-out point of the check: the whole box and the cell states (fixed seeds)."""
    vg, vs, vd = held_out_points()
    sg, ss, sd, si = state_points()
    idx = np.r_[np.zeros(N_UNIFORM, int), np.ones(N_SMALL, int), si]
    return Points(np.r_[vg, sg], np.r_[vs, ss], np.r_[vd, sd], idx)


def render_points(spec: DeviceSpec, models_line: str, model_desc: str, temp: float, vg, vs, vd) -> str:
    """The operating-point deck of ``spec`` (its instance parameters too) at the points (n-type
    coordinates, converted to the kit's)."""
    p = spec.polarity
    lines = []
    for k, (g, s, d) in enumerate(zip(vg, vs, vd)):
        lines += [f"alter vd dc = {p * d:.9f}", f"alter vg dc = {p * g:.9f}", f"alter vs dc = {p * s:.9f}",
                  "op", f"let id_{k} = -i(vd)", f"print id_{k}"]
    return render(packaged("devices", "device_points.sp"), device=spec.device, w_um=f"{spec.w * 1e6:.6g}",
                  l_um=f"{spec.l * 1e6:.6g}", params=spec.param_text(), n_points=len(lines) // 6,
                  model_set=model_desc, models=models_line, point_lines="\n".join(lines), temp=f"{temp:.6g}", **SETTINGS)


def kit_currents(kit: Kit, spec: DeviceSpec, vg, vs, vd) -> np.ndarray:
    """The kit's drain current (A, n-type coordinates) at the points, from the operating-point deck.

    Raises
    ------
    SpiceError
        Naming the deck when a point's current is missing or not a finite number.
    """
    line, desc = model_line(kit, spec)
    res = run_deck(render_points(spec, line, desc, device_temperature(kit), vg, vs, vd), f"points {spec.name}")
    try:
        out = spec.polarity * np.array([res.measures[f"id_{k}"] for k in range(len(vg))], float)
    except KeyError as exc:
        raise SpiceError(f"{res.deck}: no current for point {exc.args[0]}") from None
    bad = np.flatnonzero(~np.isfinite(out))
    if bad.size:
        raise SpiceError(f"{res.deck}: current of point {bad[0]} is {out[bad[0]]}, not a finite number")
    return out


def region_masks(above: np.ndarray, vds: np.ndarray, kit_id: np.ndarray, i_on: float) -> dict[str, np.ndarray]:
    """Masks of :data:`REGIONS` (a partition) and of the two absolute scopes (pure).

    Parameters
    ----------
    above : ndarray of bool
        Above threshold (conductance at the source at least THRESHOLD_FRACTION of its on-value).
    vds : ndarray
        Drain-source voltage (V).
    kit_id : ndarray
        The kit's drain current (A).
    i_on : float
        On-current (A).
    """
    above, vds, kit_id = np.asarray(above, bool), np.asarray(vds, float), np.asarray(kit_id, float)
    mag = np.abs(kit_id) / i_on
    small = np.abs(vds) < SMALL_VDS
    below = ~above
    return {
        ALL_SCOPE: np.ones(above.shape, bool),
        OFF_SCOPE: mag < OFF_CURRENT,
        REGIONS[0]: above & ~small,
        REGIONS[1]: above & small,
        REGIONS[2]: below & (mag >= WEAK_EDGE),
        REGIONS[3]: below & ~(mag >= WEAK_EDGE),
    }


@dataclass(frozen=True)
class RegionStats:
    """Error of the table over one scope, in the scope's kind (:data:`KIND`): rms, 95th percentile, worst."""

    scope: str
    n: int
    rms: float
    p95: float
    worst: float

    @property
    def kind(self) -> str:
        return KIND[self.scope]

    def failures(self, bars: tuple[Bar, ...] = BARS) -> list[str]:
        """What breaks this scope's bars (empty when within); a NaN value fails, so does an empty scope."""
        mine = [b for b in bars if b.scope == self.scope]
        if not mine:
            raise BenchwireError(f"scope {self.scope!r} has no bar (known: {', '.join(SCOPES)})")
        if self.n == 0:
            return [f"{self.scope}: no held-out point"]
        what = "of |error| / I_on" if self.kind == "abs" else "relative error"
        out = []
        for b in mine:
            x = getattr(self, b.metric)
            if not x <= b.limit:
                out.append(f"{self.scope}: {b.metric} {what} {x:.3g} > {b.limit:g}")
        return out


def scope_stats(err: np.ndarray, kit_id: np.ndarray, i_on: float, masks: dict[str, np.ndarray]) -> list[RegionStats]:
    """Per scope: rms, 95th percentile and worst of its kind of error (pure).

    Relative: |table - kit| / |kit|; absolute: |table - kit| / I_on. A scope without points
    reports NaN and n = 0 (and fails its bars: no region may go unvisited).
    """
    err, kit_id = np.asarray(err, float), np.asarray(kit_id, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        kinds = {"rel": np.abs(err) / np.abs(kit_id), "abs": np.abs(err) / i_on}
    out = []
    for name, m in masks.items():
        if not m.any():
            out.append(RegionStats(name, 0, *(3 * [float("nan")])))
            continue
        r = kinds[KIND[name]][m]
        out.append(RegionStats(name, int(m.sum()), float(np.sqrt(np.mean(r ** 2))), float(np.percentile(r, 95)),
                               float(r.max())))
    return out


@dataclass(frozen=True)
class Accuracy:
    """Whole-box comparison of one table.

    Attributes
    ----------
    spec : DeviceSpec
    stats : list of RegionStats
        One per scope of :data:`SCOPES`.
    by_set : list of tuple
        Per point set: (name, n, worst |error| / I_on, worst relative error over points
        whose kit current is at least 1e-8 I_on).
    worst_point : tuple
        (vg, vs, vd, error / I_on) of the largest absolute error (V, n-type).
    """

    spec: DeviceSpec
    stats: list[RegionStats]
    by_set: list[tuple[str, int, float, float]]
    worst_point: tuple[float, float, float, float]

    def failures(self) -> list[str]:
        return [f"{self.spec.name}: {f}" for s in self.stats for f in s.failures()]

    def scope(self, name: str) -> RegionStats:
        for s in self.stats:
            if s.scope == name:
                return s
        raise BenchwireError(f"no scope {name!r}")


def compare(table, pts: Points, kit_id: np.ndarray) -> Accuracy:
    """Judge ``table`` against the kit's currents at ``pts`` (pure)."""
    tab_id = table.drain(pts.vg, pts.vs, pts.vd)
    err = tab_id - kit_id
    above = table.g(pts.vg, np.minimum(pts.vs, pts.vd)) >= THRESHOLD_FRACTION * table.g_on
    masks = region_masks(above, pts.vd - pts.vs, kit_id, table.i_on)
    stats = scope_stats(err, kit_id, table.i_on, masks)
    with np.errstate(divide="ignore", invalid="ignore"):
        rel = np.abs(err) / np.abs(kit_id)
    sized = np.abs(kit_id) >= WEAK_EDGE * table.i_on
    by_set = []
    for k, name in enumerate(SETS):
        m = pts.set_index == k
        by_set.append((name, int(m.sum()), float(np.max(np.abs(err[m]))) / table.i_on if m.any() else float("nan"),
                       float(np.max(rel[m & sized])) if (m & sized).any() else float("nan")))
    bad = ~np.isfinite(err)
    k = int(np.argmax(np.where(bad, np.inf, np.abs(err))))
    return Accuracy(table.spec, stats, by_set, (float(pts.vg[k]), float(pts.vs[k]), float(pts.vd[k]),
                                                 float(err[k]) / table.i_on))


# The devices stage's figure: the worst table's worst point and weak-inversion rms.
def worst_over_tables(accs: list[Accuracy]) -> tuple[float, float]:
    """The largest worst |error| / I_on over every point, and the largest weak-inversion rms (pure).

    Parameters
    ----------
    accs : list of Accuracy
        One per table.

    Returns
    -------
    tuple of float
        (worst of scope :data:`ALL_SCOPE` (fraction of I_on), rms of the weak-inversion scope
        (relative)), each the largest over the tables.
    """
    return (max(a.scope(ALL_SCOPE).worst for a in accs), max(a.scope(REGIONS[2]).rms for a in accs))


def check_table(kit: Kit, table) -> Accuracy:
    """Compare ``table`` with direct ngspice at every held-out point."""
    pts = box_points()
    return compare(table, pts, kit_currents(kit, table.spec, pts.vg, pts.vs, pts.vd))
