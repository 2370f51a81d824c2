"""What benchwire runs now (kits, corners, temperatures), and the PENDING.md row of what is planned."""
from __future__ import annotations

from .errors import BenchwireError, KitError

#: Kits benchwire can run, the default first.
KITS = ("sky130A",)
#: Kits planned for the next release -> their PENDING.md row.
PLANNED_KITS = {"ihp-sg13g2": "port-ihp-sg13g2"}

#: Process corners built -> the Liberty corner name of the kit header they use.
CORNERS = {"tt": "tt_025C_1v80"}
#: Process corners planned -> their PENDING.md row.
PLANNED_CORNERS = {"ss": "corners-ss-ff", "ff": "corners-ss-ff"}

#: Temperatures built (degrees C): the kit header's nominal temperature of each built corner.
TEMPERATURES = (25.0,)
#: The temperature sweep's PENDING.md row.
TEMPERATURE_ROW = "temp-sweep"


def check_kit(name: str) -> str:
    """``name`` when benchwire can run that kit.

    Raises
    ------
    KitError
        With ``nokit``: a kit not built yet names its PENDING.md row; any other is unknown.
    """
    if name in KITS:
        return name
    runs = f"benchwire runs: {', '.join(KITS)}"
    if name in PLANNED_KITS:
        raise KitError(f"nokit: kit {name!r} is not supported yet (PENDING.md row {PLANNED_KITS[name]}); {runs}")
    raise KitError(f"nokit: unknown kit {name!r}; {runs}")


def check_corner(corner: str) -> str:
    """The Liberty corner name (``tt_025C_1v80``) of ``corner`` (``tt`` or that name itself).

    Raises
    ------
    BenchwireError
        A corner not built yet names its PENDING.md row.
    """
    built = f"built: {', '.join(f'{k} ({v})' for k, v in CORNERS.items())}"
    for key, name in CORNERS.items():
        if corner in (key, name):
            return name
    process = corner.split("_")[0]
    if process in PLANNED_CORNERS:
        raise BenchwireError(f"corner {corner!r} is not built yet (PENDING.md row {PLANNED_CORNERS[process]}); "
                             f"{built}")
    raise BenchwireError(f"unknown corner {corner!r}; {built}")


def check_temperature(text: str) -> float:
    """Temperature (degrees C) of ``--temp``, when it is one benchwire has built.

    Raises
    ------
    BenchwireError
        Not a number, or a temperature not built yet (naming the PENDING.md row).
    """
    try:
        value = float(text)
    except ValueError:
        raise BenchwireError(f"--temp {text!r}: not a temperature in degrees C") from None
    if value not in TEMPERATURES:
        raise BenchwireError(f"temperature {value:g} C is not built yet (PENDING.md row {TEMPERATURE_ROW}); "
                             f"built: {', '.join(f'{t:g} C' for t in TEMPERATURES)}")
    return value
