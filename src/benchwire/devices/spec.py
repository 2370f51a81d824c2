"""One kit FET as a table describes it: device, size, and the instance parameters that change its current.

The extracted cell netlists write ``nrd nrs sa sb`` on every device line (the extract stage,
measured from the drawn diffusion). Each moves the drain current: ``sa``/``sb`` switch on
BSIM4's length-of-diffusion stress (measured on bw_inv_1: pfet_01v8_hvt on-current +11.7 %,
nfet_01v8 -6.4 %), ``nrd``/``nrs`` set the diffusion's series resistance (``rdsmod = 0``,
``rsh`` from the card; about 1 % of a delay). So a table is built for a device, a size *and*
these four values, and each instance takes the table of its own set.

* ``sa``/``sb`` are kept as the sorted pair. BSIM4's stress term depends on them only through
  1/(SA + L/2) + 1/(SB + L/2) (nf = 1, no SD): swapping them changes nothing, and two instances
  whose pairs are equal once sorted share one table exactly (a test runs an operating point with
  the pair swapped and finds the same current to the printed digits).
* ``nrd``/``nrs`` stay as drawn, the first for the terminal written as drain. Where they differ
  the device is source-drain asymmetric; :mod:`.directed` says how its table is made.
* ``ad as pd ps`` (junction geometry) stay out: the tables are built at zero junction
  geometry, and the trajectory check measures what the instances' own geometry changes.
* A parameter not absent is written on the sweep deck in the subcircuit's units (``sa``/``sb``
  in um like ``w`` and ``l``, the models' ``.option scale`` applies; ``nrd``/``nrs`` in squares);
  an absent one keeps the subcircuit's default (``sa = sb = 0``: no stress; ``nrd = nrs =
  0.14/w``), and the deck is then the same text as without the parameters.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, replace

from ..errors import BenchwireError
from ..spice.models import Geometry, spice_number
from ..spice.netlist import logical_lines

#: Kit FET subcircuits and their polarity.
POLARITY = {
    "sky130_fd_pr__nfet_01v8": 1,
    "sky130_fd_pr__pfet_01v8": -1,
    "sky130_fd_pr__pfet_01v8_hvt": -1,
}
#: Instance parameters a table carries, in the kit subcircuit's order and names.
TABLE_KEYS = ("nrd", "nrs", "sa", "sb")
#: Parameters an instance may carry that no table needs: size (in the spec itself) and junction geometry.
OTHER_KEYS = ("w", "l", "ad", "as", "pd", "ps")

_PARAM_RE = re.compile(r"(\w+)\s*=\s*(\S+)")


def _fmt(v: float) -> str:
    return f"{v:.6g}"


@functools.total_ordering
@dataclass(frozen=True)
class DeviceSpec:
    """One kit FET at one size with its instance parameters.

    Attributes
    ----------
    device : str
        Kit subcircuit name, e.g. ``sky130_fd_pr__nfet_01v8``.
    w, l : float
        Channel width and length (m).
    sa, sb : float or None
        Distances (m) from the gate edges to the ends of the diffusion, stored sorted
        (``sa <= sb``); None (both) for the subcircuit's default, no stress.
    nrd, nrs : float or None
        Diffusion squares of the terminal written as drain and as source; None (both) for the
        subcircuit's default.
    """

    device: str
    w: float
    l: float
    sa: float | None = None
    sb: float | None = None
    nrd: float | None = None
    nrs: float | None = None

    def __post_init__(self) -> None:
        for a, b in (("sa", "sb"), ("nrd", "nrs")):
            if (getattr(self, a) is None) != (getattr(self, b) is None):
                raise BenchwireError(f"device {self.device}: {a} and {b} are given together or not at all")
        if self.sa is not None and self.sa > self.sb:
            sa, sb = self.sb, self.sa
            object.__setattr__(self, "sa", sa)
            object.__setattr__(self, "sb", sb)

    def _key(self) -> tuple:
        return (self.device, self.w, self.l) + tuple((0, 0.0) if v is None else (1, v)
                                                     for v in (self.sa, self.sb, self.nrd, self.nrs))

    def __lt__(self, other: "DeviceSpec") -> bool:
        if not isinstance(other, DeviceSpec):
            return NotImplemented
        return self._key() < other._key()

    @property
    def polarity(self) -> int:
        """+1 for an nfet, -1 for a pfet."""
        try:
            return POLARITY[self.device]
        except KeyError:
            raise BenchwireError(f"device {self.device!r}: not a known FET "
                                 f"(known: {', '.join(POLARITY)})") from None

    @property
    def short(self) -> str:
        """Device name without the kit prefix, e.g. ``nfet_01v8``."""
        return self.device.split("__", 1)[-1]

    @property
    def name(self) -> str:
        """Label for messages and file names, e.g. ``nfet_01v8_w1.00_l0.15`` and, with parameters,
        ``nfet_01v8_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077``."""
        out = f"{self.short}_w{self.w * 1e6:.2f}_l{self.l * 1e6:.2f}"
        if self.sa is not None:
            out += f"_sa{_fmt(self.sa * 1e6)}_sb{_fmt(self.sb * 1e6)}"
        if self.nrd is not None:
            out += f"_nrd{_fmt(self.nrd)}_nrs{_fmt(self.nrs)}"
        return out

    @property
    def geometry(self) -> Geometry:
        return Geometry(self.w, self.l)

    @property
    def symmetric(self) -> bool:
        """True when source and drain are alike (``nrd == nrs``, or both the default)."""
        return self.nrd == self.nrs

    def reversed(self) -> "DeviceSpec":
        """The same device with drain and source exchanged (``nrd`` and ``nrs`` swapped)."""
        return replace(self, nrd=self.nrs, nrs=self.nrd)

    def pair_texts(self) -> tuple[str, str]:
        """The sa/sb (um) and nrd/nrs of a report row (``0.26/0.68``, ``0.2077/0.2077``); ``-`` for
        the subcircuit's defaults."""
        sa = "-" if self.sa is None else f"{self.sa * 1e6:.4g}/{self.sb * 1e6:.4g}"
        nr = "-" if self.nrd is None else f"{self.nrd:.4g}/{self.nrs:.4g}"
        return sa, nr

    def param_text(self) -> str:
        """The instance parameters for a deck, in the subcircuit's units, each with a leading
        space (``" nrd=0.2077 nrs=0.2077 sa=0.26 sb=0.68"``); empty without parameters."""
        vals = {"nrd": self.nrd, "nrs": self.nrs,
                "sa": None if self.sa is None else self.sa * 1e6, "sb": None if self.sb is None else self.sb * 1e6}
        return "".join(f" {k}={_fmt(vals[k])}" for k in TABLE_KEYS if vals[k] is not None)


def spec_of(device: str, params: dict[str, str], scale: float, where: str) -> DeviceSpec:
    """The spec of one instance from its parameters as written (pure).

    Parameters
    ----------
    device : str
        Kit subcircuit.
    params : dict
        Parameter name (lower case) -> value as written (netlist units).
    scale : float
        The models' ``.option scale`` (m per netlist unit), applied to w, l, sa and sb.
    where : str
        File and instance, for messages.

    Raises
    ------
    BenchwireError
        Naming ``where`` when w or l is missing, a value is not a number, or the instance
        carries a parameter that changes the current and no table carries (``nf``, ``sd``,
        ``mult``, ...).
    """
    unknown = sorted(set(params) - set(TABLE_KEYS) - set(OTHER_KEYS))
    if unknown:
        raise BenchwireError(f"{where}: parameter {', '.join(unknown)} is not one a device table carries "
                             f"({', '.join(TABLE_KEYS)}; {', '.join(OTHER_KEYS)} aside)")
    try:
        num = {k: spice_number(v) for k, v in params.items() if k in TABLE_KEYS or k in ("w", "l")}
    except ValueError as exc:
        raise BenchwireError(f"{where}: {exc}") from None
    if "w" not in num or "l" not in num:
        raise BenchwireError(f"{where}: no numeric w and l")
    m = {k: round(num[k] * scale, 12) for k in ("w", "l", "sa", "sb") if k in num}
    try:
        return DeviceSpec(device, m["w"], m["l"], m.get("sa"), m.get("sb"), num.get("nrd"), num.get("nrs"))
    except BenchwireError as exc:
        raise BenchwireError(f"{where}: {exc}") from None


def instance_params(line: str) -> dict[str, str]:
    """``name=value`` parameters of a device line, names in lower case (pure)."""
    return {k.lower(): v for k, v in _PARAM_RE.findall(line)}


def netlist_specs(text: str, source: str, scale: float) -> set[DeviceSpec]:
    """The spec of every kit FET instance (``X... d g s b <device> ...``) in a netlist (pure).

    Raises
    ------
    BenchwireError
        As :func:`spec_of`, naming ``source`` and the instance.
    """
    out: set[DeviceSpec] = set()
    for line in logical_lines(text):
        tok = line.split()
        if not (tok[0][0].upper() == "X" and len(tok) >= 6 and tok[5] in POLARITY):
            continue
        out.add(spec_of(tok[5], instance_params(" ".join(tok[6:])), scale, f"{source}: device {tok[0]}"))
    return out
