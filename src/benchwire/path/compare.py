"""The whole-path gate: OpenSTA's chain delay against ngspice's, per input edge (pure functions)."""
from __future__ import annotations

#: Allowed |STA - ngspice| / ngspice per input edge (the specification: 10 % over whole timed paths).
TOLERANCE = 0.10


def path_error(sta: float, spice: float) -> float:
    """Relative error (STA - ngspice) / ngspice of a path delay.

    Parameters
    ----------
    sta, spice : float
        Path delays (s); ``spice`` must be positive.

    Raises
    ------
    ValueError
        When ``spice`` is not positive.
    """
    if not spice > 0:
        raise ValueError(f"ngspice path delay must be positive, got {spice!r} s")
    return (sta - spice) / spice


def within(sta: float, spice: float, tolerance: float = TOLERANCE) -> bool:
    """True when ``|path_error(sta, spice)| <= tolerance``."""
    return abs(path_error(sta, spice)) <= tolerance
