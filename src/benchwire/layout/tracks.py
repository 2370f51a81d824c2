"""Routing tracks of a standard-cell library (``tracks.info``), and whether a pin box holds a track point."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import ToolError
from ..fsutil import read_text
from ..kit import Kit

#: The kit's standard-cell library whose routing grid benchwire's cells follow.
HD_LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Track:
    """Track lines of one layer in one direction: ``offset + pitch * k`` (um).

    ``direction`` is ``"X"`` (the x positions of vertical tracks) or ``"Y"``.
    """

    layer: str
    direction: str
    offset_um: float
    pitch_um: float

    def within(self, lo_um: float, hi_um: float) -> list[float]:
        """Track positions (um) in ``[lo_um, hi_um]``, ends included (1e-9 um slack for rounding)."""
        eps = 1e-9
        k0 = math.ceil((lo_um - self.offset_um - eps) / self.pitch_um)
        k1 = math.floor((hi_um - self.offset_um + eps) / self.pitch_um)
        return [round(self.offset_um + k * self.pitch_um, 6) for k in range(k0, k1 + 1)]


def tracks_file(kit: Kit, library: str = HD_LIBRARY) -> Path:
    """``libs.tech/openlane/<library>/tracks.info`` of the kit."""
    return kit.root / "libs.tech" / "openlane" / library / "tracks.info"


def read_tracks(path: Path) -> dict[tuple[str, str], Track]:
    """Parse a ``tracks.info`` file: lines ``<layer> X|Y <offset um> <pitch um>``.

    Returns
    -------
    dict
        (layer, direction) -> Track.

    Raises
    ------
    ToolError
        When the file is unreadable, a line is malformed, a pitch is not
        positive or a (layer, direction) repeats (naming the file and line).
    """
    path = Path(path)
    out: dict[tuple[str, str], Track] = {}
    for n, line in enumerate(read_text(path, "tracks file", ToolError).splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        try:
            if len(tok) != 4 or tok[1] not in ("X", "Y"):
                raise ValueError("want '<layer> X|Y <offset> <pitch>'")
            track = Track(tok[0], tok[1], float(tok[2]), float(tok[3]))
            if not track.pitch_um > 0:
                raise ValueError("pitch must be positive")
        except ValueError as exc:
            raise ToolError(f"{path}:{n}: bad track line {line.strip()!r}: {exc}") from None
        key = (track.layer, track.direction)
        if key in out:
            raise ToolError(f"{path}:{n}: second {key[0]} {key[1]} track line")
        out[key] = track
    if not out:
        raise ToolError(f"{path}: no track lines")
    return out


def track_points(tracks: dict[tuple[str, str], Track], layer: str,
                 box_um: tuple[float, float, float, float]) -> list[tuple[float, float]]:
    """Track points (crossings of the layer's X and Y tracks) inside a box, edges included.

    Parameters
    ----------
    tracks : dict
        From :func:`read_tracks`.
    layer : str
        Routing layer name as in the tracks file (``li1``).
    box_um : tuple of float
        x0, y0, x1, y1 in um.

    Raises
    ------
    ToolError
        When the tracks name no X or no Y tracks for ``layer``.
    """
    try:
        tx, ty = tracks[(layer, "X")], tracks[(layer, "Y")]
    except KeyError:
        raise ToolError(f"no X and Y tracks for layer {layer}") from None
    x0, y0, x1, y1 = box_um
    return [(x, y) for x in tx.within(x0, x1) for y in ty.within(y0, y1)]
