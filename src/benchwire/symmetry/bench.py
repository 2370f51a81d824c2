"""The two benches of RF Distortion Analysis with Compact MOSFET Models (Bendix, Rakers and Wagh, CICC 2004) (sections "Transient Simulation" and "Gummel Symmetry Test") on a kit FET in ngspice and on its table.

Harmonic bench: gate biased on, source and bulk at 0 V, drain driven by A cos(theta) at
zero DC; the drain current is sampled at N phases of one period and Fourier analysed.
*Sampling*: quasi-static, one DC operating point per phase (the device is a nonlinear
resistor at the bench's frequencies; its charges are not part of the test), N = 256
phases; an ngspice transient at 1 MHz over three periods, linearized at T/N, gives the
same harmonics (checked at one amplitude).

Gummel bench: Vd = V0 + Vx, Vs = V0 - Vx, Vx from -10 to +10 mV in 0.125 mV steps, V0 = 0 V,
bulk at 0 V; d2Id/dVx2 by central second differences, and at Vx = 0 the one-sided limits
from 0, h, 2h, 3h (a central difference at 0 is zero for any odd function), at the two steps
h = 0.25 mV and h/2 = 0.125 mV of the same sweep, extrapolated to a zero step
(:func:`measure.gummel_two_steps`).

All voltages here are the kit's (V), currents into the drain (A).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import SpiceError
from ..kit import Kit
from ..spice.runner import render, run_deck
from ..templates import packaged
from ..devices.sweep import DeviceSpec, device_temperature, model_line
from . import measure
from .crosscheck import worst_deviation

#: Drive amplitudes (V): 160, 200, ... 440 mV, the paper's.
AMPLITUDES = tuple(round(0.16 + 0.04 * k, 2) for k in range(8))
#: Phases per period.
N_SAMPLES = 256
#: Gummel window and grid step (V), and the common-mode voltage V0 (V). The grid step is the
#: fine difference step h/2 of the Gummel figure.
VX_MAX, VX_STEP, V0 = 0.01, 0.000125, 0.0
#: The two difference steps (V) of the Gummel figure at Vx = 0: h = 0.25 mV and h/2 = 0.125 mV.
GUMMEL_STEPS = (2 * VX_STEP, VX_STEP)
#: Transient check: frequency (Hz), periods simulated, amplitude (V).
TRAN_FREQ, TRAN_PERIODS, TRAN_AMP = 1e6, 3, 0.32
#: Simulator settings of the bench decks (tight: the Gummel test takes second differences).
SETTINGS = {"reltol": 1e-9, "abstol": 1e-16, "vntol": 1e-12, "gmin": 1e-15, "digits": 15}


def _settings(kit: Kit) -> dict[str, object]:
    """Simulator settings of the bench's decks: SETTINGS at the kit header's temperature (the tables')."""
    return {**SETTINGS, "temp": f"{device_temperature(kit):.6g}"}


def _size(spec: DeviceSpec) -> dict[str, str]:
    """The instance of a deck: device, W and L (um) and the layout parameters a cell's spec carries
    (``params``: empty for the bench's own sizes, which run at the subcircuit's defaults)."""
    return {"device": spec.device, "w_um": f"{spec.w * 1e6:.6g}", "l_um": f"{spec.l * 1e6:.6g}",
            "params": spec.param_text()}


def phases(n: int = N_SAMPLES) -> np.ndarray:
    """Phases theta_k = 2 pi k / n (rad)."""
    return 2 * np.pi * np.arange(n) / n


def vx_grid() -> np.ndarray:
    """Gummel bias points Vx (V): -VX_MAX .. VX_MAX in VX_STEP."""
    m = int(round(VX_MAX / VX_STEP))
    return VX_STEP * np.arange(-m, m + 1)


def _blocks(waves: dict[str, np.ndarray], column: str, shape: tuple[int, ...], deck: str) -> np.ndarray:
    try:
        data = np.asarray(waves[column], float)
    except KeyError:
        raise SpiceError(f"{deck}: output lacks column {column!r}") from None
    if data.size != int(np.prod(shape)):
        raise SpiceError(f"{deck}: {data.size} rows of {column!r}, the deck asked for {int(np.prod(shape))}")
    return data.reshape(shape)


def kit_harmonic_currents(kit: Kit, spec: DeviceSpec, vgs: tuple[float, ...]) -> np.ndarray:
    """Drain current (A) of the kit device, shape (len(vgs), len(AMPLITUDES), N_SAMPLES), quasi-static."""
    line, desc = model_line(kit, spec)
    amps = AMPLITUDES
    step = round(amps[1] - amps[0], 6)
    sweeps = []
    for vg in vgs:
        sweeps += [f"alter vg dc = {vg:.6g}", f"dc vph 0 {N_SAMPLES - 1} 1 vamp {amps[0]:.6g} {amps[-1]:.6g} {step:.6g}",
                   "wrdata waves.txt v(amp) v(ph) i(vmeas)"]
    text = render(packaged("symmetry", "harmonic_qs.sp"), model_set=desc, models=line, n_samples=N_SAMPLES,
                  sweeps="\n".join(sweeps), **_size(spec), **_settings(kit))
    res = run_deck(text, f"harmonic {spec.name}")
    shape = (len(vgs), len(amps), N_SAMPLES)
    amp = _blocks(res.waves, "v(amp)", shape, str(res.deck))
    if not np.allclose(amp[0, :, 0], amps, atol=1e-9):
        raise SpiceError(f"{res.deck}: amplitudes {amp[0, :, 0]} are not {amps}")
    return _blocks(res.waves, "i(vmeas)", shape, str(res.deck))


def kit_transient_current(kit: Kit, spec: DeviceSpec, vg: float, amp: float = TRAN_AMP) -> np.ndarray:
    """Drain current (A) over the last period of a transient, N_SAMPLES points from phase 0."""
    line, desc = model_line(kit, spec)
    period = 1.0 / TRAN_FREQ
    tstep = period / N_SAMPLES
    text = render(packaged("symmetry", "harmonic_tran.sp"), model_set=desc, models=line, vg=f"{vg:.6g}",
                  amp=f"{amp:.6g}", freq=f"{TRAN_FREQ:.6g}", periods=TRAN_PERIODS, n_samples=N_SAMPLES,
                  tstep=f"{tstep:.9g}", tstop=f"{TRAN_PERIODS * period:.9g}", tmax=f"{tstep / 4:.9g}",
                  **_size(spec), **_settings(kit))
    res = run_deck(text, f"harmonic transient {spec.name}")
    t = res.waves.get("time")
    cur = res.waves.get("i(vmeas)")
    if t is None or cur is None:
        raise SpiceError(f"{res.deck}: transient output lacks time or i(vmeas)")
    start = (TRAN_PERIODS - 1) * period
    k0 = int(np.argmin(np.abs(t - start)))
    if abs(t[k0] - start) > 1e-3 * tstep or k0 + N_SAMPLES > len(t):
        raise SpiceError(f"{res.deck}: no uniform sample at the start of the last period ({start:.3g} s)")
    seg = t[k0:k0 + N_SAMPLES]
    if not np.allclose(np.diff(seg), tstep, rtol=1e-6):
        raise SpiceError(f"{res.deck}: the last period is not sampled uniformly at {tstep:.3g} s")
    return cur[k0:k0 + N_SAMPLES]


def kit_gummel_currents(kit: Kit, spec: DeviceSpec, vgs: tuple[float, ...]) -> np.ndarray:
    """Drain current (A) of the kit device on :func:`vx_grid`, shape (len(vgs), n_vx), DC sweep."""
    line, desc = model_line(kit, spec)
    vx = vx_grid()
    sweeps = []
    for vg in vgs:
        sweeps += [f"alter vg dc = {vg:.6g}", f"dc vx {vx[0]:.6g} {vx[-1]:.6g} {VX_STEP:.6g}",
                   "wrdata waves.txt v(x) i(ed)"]
    text = render(packaged("symmetry", "gummel_dc.sp"), model_set=desc, models=line, v0=f"{V0:.6g}",
                  vx_max=f"{VX_MAX:.6g}", vx_step=f"{VX_STEP:.6g}", sweeps="\n".join(sweeps),
                  **_size(spec), **_settings(kit))
    res = run_deck(text, f"gummel {spec.name}")
    shape = (len(vgs), len(vx))
    got = _blocks(res.waves, "v(x)", shape, str(res.deck))
    if not np.allclose(got[0], vx, atol=1e-12):
        raise SpiceError(f"{res.deck}: Vx points are not the bench's")
    return -_blocks(res.waves, "i(ed)", shape, str(res.deck))


#: Gummel points of the operating-point check: Vx = k VX_STEP, k = -6 .. 6 (the one-sided limits at
#: both steps: 0, h/2, h, 3h/2 and 0, h, 2h, 3h).
OP_STEPS = tuple(range(-6, 7))


def kit_gummel_points(kit: Kit, spec: DeviceSpec, vg: float) -> np.ndarray:
    """Drain current (A) at Vx = k VX_STEP, k in OP_STEPS, one operating point each (separate deck)."""
    line, desc = model_line(kit, spec)
    lines = []
    for k in OP_STEPS:
        vx = k * VX_STEP
        tag = f"id_{'m' if k < 0 else 'p'}{abs(k)}"
        lines += [f"alter vd dc = {V0 + vx:.9g}", f"alter vs dc = {V0 - vx:.9g}", "op",
                  f"let {tag} = -i(vd)", f"print {tag}"]
    text = render(packaged("symmetry", "gummel_op.sp"), model_set=desc, models=line, vg=f"{vg:.6g}",
                  v0=f"{V0:.6g}", points="\n".join(lines), **_size(spec), **_settings(kit))
    res = run_deck(text, f"gummel points {spec.name}")
    try:
        return np.array([res.measures[f"id_{'m' if k < 0 else 'p'}{abs(k)}"] for k in OP_STEPS])
    except KeyError as exc:
        raise SpiceError(f"{res.deck}: no current {exc.args[0]}") from None


def model_harmonic_currents(model, vgs: tuple[float, ...]) -> np.ndarray:
    """The same samples as :func:`kit_harmonic_currents` from a table (anything with ``drain_current``)."""
    th = phases()
    out = np.empty((len(vgs), len(AMPLITUDES), N_SAMPLES))
    for i, vg in enumerate(vgs):
        for j, a in enumerate(AMPLITUDES):
            out[i, j] = model.drain_current(a * np.cos(th), vg, 0.0, 0.0)
    return out


def model_gummel_currents(model, vgs: tuple[float, ...]) -> np.ndarray:
    """The same samples as :func:`kit_gummel_currents` from a table."""
    vx = vx_grid()
    return np.array([model.drain_current(V0 + vx, vg, V0 - vx, 0.0) for vg in vgs])


@dataclass(frozen=True)
class Result:
    """Bench figures of one device model at one bias.

    Attributes
    ----------
    slopes : ndarray
        Fitted log-log slopes of the fundamental, 2nd and 3rd harmonics.
    magnitudes : ndarray
        Harmonic magnitudes (A), shape (n_amp, 3), by FFT.
    lsq_error : float
        Largest relative difference between the FFT and the least-squares harmonics.
    gummel : measure.GummelSteps
        One-sided d2Id/dVx2 at 0 at the steps h and h/2, extrapolated to a zero step, and the
        ratios to the window maximum.
    vx, d2 : ndarray
        Central second differences of the Gummel sweep (V, S/V), for the plots.
    """

    slopes: np.ndarray
    magnitudes: np.ndarray
    lsq_error: float
    gummel: measure.GummelSteps
    vx: np.ndarray
    d2: np.ndarray


def analyse(currents: np.ndarray, gummel_currents: np.ndarray) -> Result:
    """Bench figures from one bias's harmonic samples (n_amp, N) and Gummel currents (n_vx) (pure)."""
    th = phases(currents.shape[1])
    mags = np.array([measure.harmonics_fft(c) for c in currents])
    lsq = np.array([measure.harmonics_lsq(th, c) for c in currents])
    err, _ = worst_deviation(lsq, mags)
    vx = vx_grid()
    mid, d2 = measure.second_derivative(vx, gummel_currents)
    return Result(slopes=measure.harmonic_slopes(np.asarray(AMPLITUDES), mags), magnitudes=mags, lsq_error=err,
                  gummel=measure.gummel_two_steps(vx, gummel_currents), vx=mid, d2=d2)


# The symmetry stage's figures: the slope farthest from its expected value, the largest gated Gummel figure.
def worst_figures(results: list[Result]) -> tuple[float, float]:
    """Worst slope deviation and worst Gummel figure over several tables' results (pure).

    Parameters
    ----------
    results : list of Result
        One per table, at least one.

    Returns
    -------
    tuple of float
        (largest |slope - expected| over every result and harmonic (dimensionless), largest
        ``gummel.gated`` (dimensionless)).
    """
    expected = measure.EXPECTED_SLOPES
    dev = max(abs(float(r.slopes[k]) - expected[k]) for r in results for k in range(len(expected)))
    return dev, max(float(r.gummel.gated) for r in results)
